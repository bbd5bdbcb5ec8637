v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -300 130 -300 {}
L 4 -130 300 130 300 {}
L 4 -130 -300 -130 300 {}
L 4 130 -300 130 300 {}
T {@symname} -80 -330 0 0 0.3 0.3 {}
T {@name} 140 -330 0 0 0.2 0.2 {}
B 5 -152.5 -282.5 -147.5 -277.5 {name=in dir=inout}
L 4 -150 -280 -130 -280 {}
T {in} -125 -286 0 0 0.2 0.2 {}
B 5 -152.5 -262.5 -147.5 -257.5 {name=x dir=inout}
L 4 -150 -260 -130 -260 {}
T {x} -125 -266 0 0 0.2 0.2 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=ta dir=inout}
L 4 -150 -240 -130 -240 {}
T {ta} -125 -246 0 0 0.2 0.2 {}
B 5 147.5 -282.5 152.5 -277.5 {name=zo dir=inout}
L 4 130 -280 150 -280 {}
T {zo} 125 -286 0 1 0.2 0.2 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=gnr dir=in}
L 4 -150 -200 -130 -200 {}
T {gnr} -125 -206 0 0 0.2 0.2 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=gpr dir=in}
L 4 -150 -180 -130 -180 {}
T {gpr} -125 -186 0 0 0.2 0.2 {}
B 5 -152.5 -222.5 -147.5 -217.5 {name=gn dir=inout}
L 4 -150 -220 -130 -220 {}
T {gn} -125 -226 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=gp dir=inout}
L 4 -150 -160 -130 -160 {}
T {gp} -125 -166 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=t0_g dir=in}
L 4 -150 -140 -130 -140 {}
T {t0_g} -125 -146 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=t0_b dir=in}
L 4 -150 -120 -130 -120 {}
T {t0_b} -125 -126 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=t1_g dir=in}
L 4 -150 -100 -130 -100 {}
T {t1_g} -125 -106 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=t1_b dir=in}
L 4 -150 -80 -130 -80 {}
T {t1_b} -125 -86 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=t2_g dir=in}
L 4 -150 -60 -130 -60 {}
T {t2_g} -125 -66 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=t2_b dir=in}
L 4 -150 -40 -130 -40 {}
T {t2_b} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=cin_g dir=in}
L 4 -150 0 -130 0 {}
T {cin_g} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=cin_gb dir=in}
L 4 -150 20 -130 20 {}
T {cin_gb} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=ref_g dir=in}
L 4 -150 40 -130 40 {}
T {ref_g} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=ref_gb dir=in}
L 4 -150 60 -130 60 {}
T {ref_gb} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=zrst_g dir=in}
L 4 -150 80 -130 80 {}
T {zrst_g} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=zrst_gb dir=in}
L 4 -150 100 -130 100 {}
T {zrst_gb} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=ctln dir=in}
L 4 -150 140 -130 140 {}
T {ctln} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=ctlp dir=in}
L 4 -150 160 -130 160 {}
T {ctlp} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=vcm dir=inout}
L 4 -150 180 -130 180 {}
T {vcm} -125 174 0 0 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=vbn dir=in}
L 4 130 -140 150 -140 {}
T {vbn} 125 -146 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=vbp dir=in}
L 4 130 -120 150 -120 {}
T {vbp} 125 -126 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=vrgn dir=in}
L 4 130 -100 150 -100 {}
T {vrgn} 125 -106 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vrgp dir=in}
L 4 130 -80 150 -80 {}
T {vrgp} 125 -86 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vcnm dir=in}
L 4 130 -60 150 -60 {}
T {vcnm} 125 -66 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vcpm dir=in}
L 4 130 -40 150 -40 {}
T {vcpm} 125 -46 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=vdd dir=inout}
L 4 130 240 150 240 {}
T {vdd} 125 234 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=vss dir=inout}
L 4 130 260 150 260 {}
T {vss} 125 254 0 1 0.2 0.2 {}
