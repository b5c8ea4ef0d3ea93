.subckt threshold_caps tap_rise_p tap_rise_n tap_fall_p tap_fall_n vss rise=0 fall=0
* rise and fall are signed imbalances in trim units, positive on the p side. Every tap has one
* unit of base so that no MIM is sized to zero; a square MIM stands in for each side.
.param unit_side=1.14u base=1
xc_rise_p tap_rise_p vss cap_cmim w={unit_side*sqrt(base+max(rise,0))} l={unit_side*sqrt(base+max(rise,0))}
xc_rise_n tap_rise_n vss cap_cmim w={unit_side*sqrt(base+max(-rise,0))} l={unit_side*sqrt(base+max(-rise,0))}
xc_fall_p tap_fall_p vss cap_cmim w={unit_side*sqrt(base+max(fall,0))} l={unit_side*sqrt(base+max(fall,0))}
xc_fall_n tap_fall_n vss cap_cmim w={unit_side*sqrt(base+max(-fall,0))} l={unit_side*sqrt(base+max(-fall,0))}
.ends
