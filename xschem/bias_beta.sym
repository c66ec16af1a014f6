v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=in}
L 4 -100 -20 -80 -20 {}
T {EN} -76 -28 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=IB_OPA dir=inout}
L 4 80 -20 100 -20 {}
T {IB_OPA} 76 -28 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=IB_DSM dir=inout}
L 4 80 0 100 0 {}
T {IB_DSM} 76 -8 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VCMI dir=inout}
L 4 80 20 100 20 {}
T {VCMI} 76 12 0 1 0.15 0.15 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=AVDD dir=inout}
L 4 0 -70 0 -50 {}
T {AVDD} 3 -48 0 0 0.15 0.15 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 70 0 50 {}
T {VSS} 3 36 0 0 0.15 0.15 {}
T {@symname} -75 -90 0 0 0.2 0.2 {}
T {@name} -75 75 0 0 0.2 0.2 {}
