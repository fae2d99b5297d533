* ---------------------------------------------------------------------------
* curves_area_netlist.spice: xschem-style netlist for the area estimate
* ---------------------------------------------------------------------------
* Test input only. block holds kit devices with multipliers, two instances
* of a unit cell and a device sized by a quoted .param expression.
.subckt block vcc vss a b
*.PININFO vcc:B vss:B a:B b:B
XM1 a b vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=3
XM2 a b vss vss sg13_lv_nmos w=5e-6 l=0.5e-6 ng=1 m=1
XR1 a b vss rsil w=0.5u l=10u m=1 b=0
XC1 a vss cap_cmim w=36u l=36u m=1
XQ1 vcc a b vss npn13G2 Nx=1
XU[1] a b vss unit
XU[0] a b vss unit
XK1 a vss vss vss sg13_lv_nmos w='1.2u*cells' l=5u
+ ng='cells' m=1
.param cells = 4
.ends

.subckt unit a b vss
XMS a b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=2
.ends
