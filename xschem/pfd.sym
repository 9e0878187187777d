v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 160 0 {}
L 4 0 260 160 260 {}
L 4 0 0 0 260 {}
L 4 160 0 160 260 {}
T {@symname} 20 -20 0 0 0.3 0.3 {}
B 5 -22.5 17.5 -17.5 22.5 {name=REF dir=inout}
L 7 -20 20 0 20 {}
T {REF} 5 14 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=FB dir=inout}
L 7 -20 40 0 40 {}
T {FB} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=INIT dir=inout}
L 7 -20 60 0 60 {}
T {INIT} 5 54 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=HOLD dir=inout}
L 7 -20 80 0 80 {}
T {HOLD} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=FUP dir=inout}
L 7 -20 100 0 100 {}
T {FUP} 5 94 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=LOCK dir=inout}
L 7 -20 120 0 120 {}
T {LOCK} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=UP dir=inout}
L 7 -20 140 0 140 {}
T {UP} 5 134 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=UPB dir=inout}
L 7 -20 160 0 160 {}
T {UPB} 5 154 0 0 0.2 0.2 {}
B 5 -22.5 177.5 -17.5 182.5 {name=DN dir=inout}
L 7 -20 180 0 180 {}
T {DN} 5 174 0 0 0.2 0.2 {}
B 5 -22.5 197.5 -17.5 202.5 {name=DNB dir=inout}
L 7 -20 200 0 200 {}
T {DNB} 5 194 0 0 0.2 0.2 {}
B 5 -22.5 217.5 -17.5 222.5 {name=VDDD dir=inout}
L 7 -20 220 0 220 {}
T {VDDD} 5 214 0 0 0.2 0.2 {}
B 5 -22.5 237.5 -17.5 242.5 {name=VSS dir=inout}
L 7 -20 240 0 240 {}
T {VSS} 5 234 0 0 0.2 0.2 {}
