* AC bench ${GEOMETRY} ${CORNER}
${MODELS}
${OPTIONS}
.temp ${TEMP}
${CARD}
vd d 0 dc ${DRAIN} ac 0
vg g 0 dc ${GATE} ac 0
vs s 0 dc ${SOURCE} ac 0
vb b 0 ${BULK}
${POINTS}
.end
