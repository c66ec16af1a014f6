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
L 4 -60 200 60 200 {}
L 4 -60 -20 -60 200 {}
L 4 60 -20 60 200 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUTP dir=inout}
L 4 60 0 80 0 {}
T {OUTP} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=inout}
L 4 60 20 80 20 {}
T {OUTN} 55 15 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCM dir=in}
L 4 -80 0 -60 0 {}
T {VCM} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBREF dir=in}
L 4 -80 20 -60 20 {}
T {IBREF} -55 15 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=CMFB dir=out}
L 4 60 40 80 40 {}
T {CMFB} 55 35 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PH dir=in}
L 4 -80 40 -60 40 {}
T {PH} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PL dir=in}
L 4 -80 60 -60 60 {}
T {PL} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=EN dir=in}
L 4 -80 80 -60 80 {}
T {EN} -55 75 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=AVDD dir=inout}
L 4 60 60 80 60 {}
T {AVDD} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
L 4 60 80 80 80 {}
T {VSS} 55 75 0 1 0.15 0.15 {}
T {@symname} -40 205 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
