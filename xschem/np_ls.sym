v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 -20 -50 -20 -30 {}
L 4 -20 30 -20 50 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=in dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=in_b dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=dvdd dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -22.5 -52.5 -17.5 -47.5 {name=VDD dir=inout}
B 5 -22.5 47.5 -17.5 52.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
