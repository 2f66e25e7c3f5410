v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
T {@symname} -70 -100 0 0 0.25 0.25 {}
T {@name} -100 85 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
L 4 -120 -40 -100 -40 {}
T {INP} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in}
L 4 -120 0 -100 0 {}
T {INN} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CLK dir=in}
L 4 -120 40 -100 40 {}
T {CLK} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
L 4 100 -20 120 -20 {}
T {OUTP} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
L 4 100 20 120 20 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
L 4 0 -100 0 -80 {}
T {VDDA} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 100 0 80 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
