v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 77.5 -2.5 82.5 2.5 {name=A dir=inout}
L 4 60 0 80 0 {}
T {A} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout}
L 4 60 20 80 20 {}
T {B} 55 15 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CK dir=in}
L 4 -80 0 -60 0 {}
T {CK} -55 -5 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=CHARGE dir=inout}
L 4 60 40 80 40 {}
T {CHARGE} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=AVDD dir=inout}
L 4 60 60 80 60 {}
T {AVDD} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
L 4 60 80 80 80 {}
T {VSS} 55 75 0 1 0.15 0.15 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
