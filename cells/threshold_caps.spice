.subckt threshold_caps tap_rise_p tap_rise_n tap_fall_p tap_fall_n vss rise=0 fall=0
* rise and fall are signed sizes in trim units, positive on the p side; a square
* MIM of that many unit areas stands in for the whole imbalance
.param unit_side=1.14u
.if (rise > 0.01)
xc_rise tap_rise_p vss cap_cmim w={unit_side*sqrt(rise)} l={unit_side*sqrt(rise)}
.elseif (rise < -0.01)
xc_rise tap_rise_n vss cap_cmim w={unit_side*sqrt(-rise)} l={unit_side*sqrt(-rise)}
.endif
.if (fall > 0.01)
xc_fall tap_fall_p vss cap_cmim w={unit_side*sqrt(fall)} l={unit_side*sqrt(fall)}
.elseif (fall < -0.01)
xc_fall tap_fall_n vss cap_cmim w={unit_side*sqrt(-fall)} l={unit_side*sqrt(-fall)}
.endif
.ends
