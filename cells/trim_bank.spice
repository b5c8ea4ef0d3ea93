.subckt trim_bank node code_0 code_1 code_2 code_3 code_4 vss
* bottom-plate switches, width in step with the bit's charge so every bit settles alike
xs0 b0 code_0 vss vss sg13_lv_nmos w=0.15u l=0.13u             $ minimum width for one unit
xs1 b1 code_1 vss vss sg13_lv_nmos w=0.3u l=0.13u              $ width follows the bit's charge
xs2 b2 code_2 vss vss sg13_lv_nmos w=0.6u l=0.13u              $ width follows the bit's charge
xs3 b3 code_3 vss vss sg13_lv_nmos w=1.2u l=0.13u              $ width follows the bit's charge
xs4 b4 code_4 vss vss sg13_lv_nmos w=2.4u l=0.13u              $ width follows the bit's charge

* UNIT CAPACITORS
* one minimum MIM per unit, each its own instance for its own mismatch draw
xc0_0 node b0 cap_cmim w=1.14u l=1.14u
xc1_0 node b1 cap_cmim w=1.14u l=1.14u
xc1_1 node b1 cap_cmim w=1.14u l=1.14u
xc2_0 node b2 cap_cmim w=1.14u l=1.14u
xc2_1 node b2 cap_cmim w=1.14u l=1.14u
xc2_2 node b2 cap_cmim w=1.14u l=1.14u
xc2_3 node b2 cap_cmim w=1.14u l=1.14u
xc3_0 node b3 cap_cmim w=1.14u l=1.14u
xc3_1 node b3 cap_cmim w=1.14u l=1.14u
xc3_2 node b3 cap_cmim w=1.14u l=1.14u
xc3_3 node b3 cap_cmim w=1.14u l=1.14u
xc3_4 node b3 cap_cmim w=1.14u l=1.14u
xc3_5 node b3 cap_cmim w=1.14u l=1.14u
xc3_6 node b3 cap_cmim w=1.14u l=1.14u
xc3_7 node b3 cap_cmim w=1.14u l=1.14u
xc4_0 node b4 cap_cmim w=1.14u l=1.14u
xc4_1 node b4 cap_cmim w=1.14u l=1.14u
xc4_2 node b4 cap_cmim w=1.14u l=1.14u
xc4_3 node b4 cap_cmim w=1.14u l=1.14u
xc4_4 node b4 cap_cmim w=1.14u l=1.14u
xc4_5 node b4 cap_cmim w=1.14u l=1.14u
xc4_6 node b4 cap_cmim w=1.14u l=1.14u
xc4_7 node b4 cap_cmim w=1.14u l=1.14u
xc4_8 node b4 cap_cmim w=1.14u l=1.14u
xc4_9 node b4 cap_cmim w=1.14u l=1.14u
xc4_10 node b4 cap_cmim w=1.14u l=1.14u
xc4_11 node b4 cap_cmim w=1.14u l=1.14u
xc4_12 node b4 cap_cmim w=1.14u l=1.14u
xc4_13 node b4 cap_cmim w=1.14u l=1.14u
xc4_14 node b4 cap_cmim w=1.14u l=1.14u
xc4_15 node b4 cap_cmim w=1.14u l=1.14u
.ends
