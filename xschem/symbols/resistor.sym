v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist @value"
template="name=R1 value=1k"}
V {}
S {}
E {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 -5 -20 5 -20 {}
L 4 -5 20 5 20 {}
L 4 -5 -20 -5 20 {}
L 4 5 -20 5 20 {}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {@value} 15 -6.25 0 0 0.2 0.2 {}
