* direct transients ${NAME}
${MODELS}
${OPTIONS} abstol=1e-12
.temp ${TEMP}
${CELL}
xdut ${PINS} ${SUBCKT}
${SUPPLIES}
${INPUTS}
${LOADS}
${POINTS}
.end
