* gate charge bench ${GEOMETRY} ${CORNER}
${MODELS}
${OPTIONS}
.temp ${TEMP}
${CARD}
vg g 0 pwl(0 ${GATE} 1 ${GATE})
vd d 0 pwl(0 ${DRAIN} 1 ${DRAIN})
vs s 0 ${SOURCE}
vb b 0 ${BULK}
${POINTS}
.end
