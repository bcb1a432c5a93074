v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 -120 120 120 120 {}
L 4 -120 -180 -120 120 {}
L 4 120 -180 120 120 {}
B 5 37.5 -202.5 42.5 -197.5 {name=vdd dir=inout pinnumber=1}
L 4 40 -200 40 -180 {}
T {vdd} 40 -176 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 -202.5 -57.5 -197.5 {name=vddl dir=inout pinnumber=2}
L 4 -60 -200 -60 -180 {}
T {vddl} -60 -176 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout pinnumber=3}
L 4 0 120 0 140 {}
T {vss} 0 102 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -142.5 -137.5 -137.5 {name=iin0 dir=in pinnumber=4}
L 4 -140 -140 -120 -140 {}
T {iin0} -115 -144 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=iin1 dir=in pinnumber=5}
L 4 -140 -120 -120 -120 {}
T {iin1} -115 -124 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=iin2 dir=in pinnumber=6}
L 4 -140 -100 -120 -100 {}
T {iin2} -115 -104 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=iin3 dir=in pinnumber=7}
L 4 -140 -80 -120 -80 {}
T {iin3} -115 -84 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=en dir=in pinnumber=8}
L 4 -140 -40 -120 -40 {}
T {en} -115 -44 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=pre dir=in pinnumber=9}
L 4 -140 -20 -120 -20 {}
T {pre} -115 -24 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=sel0 dir=in pinnumber=10}
L 4 -140 0 -120 0 {}
T {sel0} -115 -4 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=sel1 dir=in pinnumber=11}
L 4 -140 20 -120 20 {}
T {sel1} -115 16 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=sel2 dir=in pinnumber=12}
L 4 -140 40 -120 40 {}
T {sel2} -115 36 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=sel3 dir=in pinnumber=13}
L 4 -140 60 -120 60 {}
T {sel3} -115 56 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=range dir=in pinnumber=14}
L 4 -140 80 -120 80 {}
T {range} -115 76 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=vsense dir=in pinnumber=15}
L 4 -140 100 -120 100 {}
T {vsense} -115 96 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=vsen dir=in pinnumber=16}
L 4 120 20 140 20 {}
T {vsen} 115 16 0 1 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=pad dir=inout pinnumber=17}
L 4 120 -120 140 -120 {}
T {pad} 115 -124 0 1 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -200 0 0 0.2 0.2 {}
T {vddl domain} -40 36 0 0 0.15 0.15 {layer=8}
