v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in pinnumber=1}
L 4 -80 -20 -60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out pinnumber=2}
L 4 60 -20 80 -20 {}
B 5 77.5 17.5 82.5 22.5 {name=outb dir=out pinnumber=3}
L 4 60 20 80 20 {}
B 5 17.5 -62.5 22.5 -57.5 {name=vdd dir=inout pinnumber=4}
L 4 20 -60 20 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vddl dir=inout pinnumber=5}
L 4 -20 -60 -20 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout pinnumber=6}
L 4 0 40 0 60 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
