* DC bench ${GEOMETRY} ${CORNER}
${MODELS}
${OPTIONS}
.temp ${TEMP}
${CARD}
vd d 0 ${DRAIN}
vg g 0 ${GATE}
vs s 0 ${SOURCE}
vb b 0 ${BULK}
${POINTS}
.end
