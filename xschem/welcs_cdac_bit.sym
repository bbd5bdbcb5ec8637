v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname tg=@tg wn=@wn wp=@wp drv=@drv pw=@pw nw=@nw"
template="name=x1 tg=1 wn=0.46 wp=0.92 drv=1 pw=1 nw=1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 -100 60 100 60 {}
L 4 -100 -200 -100 60 {}
L 4 100 -200 100 60 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 -180 120 -180 {}
L 4 100 -160 120 -160 {}
L 4 100 -140 120 -140 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=node_p dir=inout}
B 5 -122.5 -162.5 -117.5 -157.5 {name=node_n dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=vrefp dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vrefn dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=sel dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=dp dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=dn dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rstb dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pcb dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=pc dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
B 5 117.5 -182.5 122.5 -177.5 {name=pa dir=inout}
B 5 117.5 -162.5 122.5 -157.5 {name=pb dir=inout}
B 5 117.5 -142.5 122.5 -137.5 {name=b dir=out}
T {node_p} -95 -186 0 0 0.15 0.15 {}
T {node_n} -95 -166 0 0 0.15 0.15 {}
T {vrefp} -95 -146 0 0 0.15 0.15 {}
T {vrefn} -95 -126 0 0 0.15 0.15 {}
T {sel} -95 -106 0 0 0.15 0.15 {}
T {dp} -95 -86 0 0 0.15 0.15 {}
T {dn} -95 -66 0 0 0.15 0.15 {}
T {rstb} -95 -46 0 0 0.15 0.15 {}
T {pcb} -95 -26 0 0 0.15 0.15 {}
T {pc} -95 -6 0 0 0.15 0.15 {}
T {vdd} -95 14 0 0 0.15 0.15 {}
T {vss} -95 34 0 0 0.15 0.15 {}
T {pa} 95 -186 0 1 0.15 0.15 {}
T {pb} 95 -166 0 1 0.15 0.15 {}
T {b} 95 -146 0 1 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 -20 0 0 0.2 0.2 {}
T {tg=@tg wn=@wn wp=@wp drv=@drv pw=@pw nw=@nw} -60 0 0 0 0.15 0.15 {}
