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
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
L 4 -80 0 -60 0 {}
T {INP} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
L 4 -80 20 -60 20 {}
T {INN} -55 15 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUTP dir=out}
L 4 60 0 80 0 {}
T {OUTP} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
L 4 60 20 80 20 {}
T {OUTN} 55 15 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CMFB dir=in}
L 4 -80 40 -60 40 {}
T {CMFB} -55 35 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=IB dir=inout}
L 4 60 40 80 40 {}
T {IB} 55 35 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=EN dir=in}
L 4 -80 60 -60 60 {}
T {EN} -55 55 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=AVDD dir=inout}
L 4 60 60 80 60 {}
T {AVDD} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
L 4 60 80 80 80 {}
T {VSS} 55 75 0 1 0.15 0.15 {}
T {@symname} -40 185 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
