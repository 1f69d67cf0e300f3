v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -100 -40 -60 -40 {}
L 4 -100 40 -60 40 {}
L 4 80 0 120 0 {}
L 4 0 -80 0 -46 {}
L 4 0 46 0 80 {}
L 4 -50 -40 -30 -40 {}
L 4 -40 -50 -40 -30 {}
L 4 -50 40 -30 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {INP} -95 -55 0 0 0.2 0.2 {}
T {INN} -95 25 0 0 0.2 0.2 {}
T {OUT} 90 -15 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
T {@name} 20 -100 0 0 0.25 0.25 {}
T {@symname} 20 80 0 0 0.25 0.25 {}
T {written by bin/dewmoc from designs/miller_opamp.sizes; regenerate it, do not edit} -100 120 0 0 0.15 0.15 {hide=instance}
