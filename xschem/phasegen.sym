v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CLK dir=in}
L 4 -100 -60 -80 -60 {}
T {CLK} -76 -68 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
L 4 -100 -40 -80 -40 {}
T {EN} -76 -48 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=PH dir=out}
L 4 80 -60 100 -60 {}
T {PH} 76 -68 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=PL dir=out}
L 4 80 -40 100 -40 {}
T {PL} 76 -48 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=PHE dir=out}
L 4 80 -20 100 -20 {}
T {PHE} 76 -28 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=PLE dir=out}
L 4 80 0 100 0 {}
T {PLE} 76 -8 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=STBH dir=out}
L 4 80 20 100 20 {}
T {STBH} 76 12 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=STBL dir=out}
L 4 80 40 100 40 {}
T {STBL} 76 32 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=LSTB dir=out}
L 4 80 60 100 60 {}
T {LSTB} 76 52 0 1 0.15 0.15 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=DVDD dir=inout}
L 4 0 -110 0 -90 {}
T {DVDD} 3 -88 0 0 0.15 0.15 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
L 4 0 110 0 90 {}
T {VSS} 3 76 0 0 0.15 0.15 {}
T {@symname} -75 -130 0 0 0.2 0.2 {}
T {@name} -75 115 0 0 0.2 0.2 {}
