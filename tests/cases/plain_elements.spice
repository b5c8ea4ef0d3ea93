.subckt block a b vdd vss
xn a b vss vss sg13_lv_nmos w=1u l=0.13u
xc a vss cap_cmim w=5u l=5u
xinner a b vdd vss inner
cw_a a vss 5f
c_load b vss 75f
rbias a b 1k
lchoke a b 1n
sgate a b vdd vss switch
wcurrent a b vsense switch
egain a vss b vss 10
fmirror a vss vsense 1
gtrans a vss b vss 1m
hsense a vss vsense 100
bshape a vss v=v(b)
vsense b vss 0
iref a vss 1u
aand [a b] vdd gate
.model switch sw vt=0.5
xfake a b vss vss nokit_nmos w=1u l=0.13u
.ends

.subckt inner a b vdd vss
xp a b vdd vdd sg13_lv_pmos w=1u l=0.13u
cwire a vss 2f
.ends
