* timed path ${NAME}
${MODELS}
${OPTIONS} abstol=1e-12
.temp ${TEMP}
${CELLS}
${SUPPLIES}
${SOURCE}
${STAGES}
${FANOUT}
${LOADS}
${POINTS}
.end
