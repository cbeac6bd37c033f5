* known deck: two cells at the top, one of them twice, and a bench inverter
.subckt pair a b vss
XN1 a b vss vss sg13_lv_nmos w=1u l=1u
XN2 b a vss vss sg13_lv_nmos w=1u l=1u $ cross-coupled
XC1 a vss cap_cmim w=4u l=4u
.ends pair
.subckt quad a b c d vdd vss
Xp1 a b vss pair
Xp2 c d vss
+ pair
XP3 a c vdd vdd sg13_lv_pmos w=1u l=1u
.ends quad
XQ a b c d vdd 0 quad
XQ2 a b c d vdd 0 quad
XP a b 0 pair
XW a 0 cparasitic c=1f
.control
* an instance-like line in a control block is not a device
X1 not a device
.endc
