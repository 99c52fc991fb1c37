v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file dirname [abs_sym_path watnap.sym]]/../build/netlist/watnap_macro.spice)"
}
V {}
S {}
E {}
P 4 5 -140 -160 140 -160 140 160 -140 160 -140 -160 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 100 -180 0 0 0.2 0.2 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
L 4 0 -180 0 -160 {}
T {VDD} 4 -156 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
L 4 0 180 0 160 {}
T {VSS} 4 142 0 0 0.2 0.2 {}
B 5 -162.5 -142.5 -157.5 -137.5 {name=EN dir=in}
L 4 -160 -140 -140 -140 {}
T {EN} -135 -146 0 0 0.2 0.2 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=IBIAS dir=in}
L 4 -160 -120 -140 -120 {}
T {IBIAS} -135 -126 0 0 0.2 0.2 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=T0 dir=in}
L 4 -160 -80 -140 -80 {}
T {T0} -135 -86 0 0 0.2 0.2 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=T1 dir=in}
L 4 -160 -60 -140 -60 {}
T {T1} -135 -66 0 0 0.2 0.2 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=T2 dir=in}
L 4 -160 -40 -140 -40 {}
T {T2} -135 -46 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=T3 dir=in}
L 4 -160 -20 -140 -20 {}
T {T3} -135 -26 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=T4 dir=in}
L 4 -160 0 -140 0 {}
T {T4} -135 -6 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=T5 dir=in}
L 4 -160 20 -140 20 {}
T {T5} -135 14 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=RFP dir=in}
L 4 -160 60 -140 60 {}
T {RFP} -135 54 0 0 0.2 0.2 {}
B 5 -162.5 77.5 -157.5 82.5 {name=RFN dir=in}
L 4 -160 80 -140 80 {}
T {RFN} -135 74 0 0 0.2 0.2 {}
B 5 157.5 -142.5 162.5 -137.5 {name=IFP dir=out}
L 4 160 -140 140 -140 {}
T {IFP} 135 -146 0 1 0.2 0.2 {}
B 5 157.5 -122.5 162.5 -117.5 {name=IFN dir=out}
L 4 160 -120 140 -120 {}
T {IFN} 135 -126 0 1 0.2 0.2 {}
B 5 -162.5 117.5 -157.5 122.5 {name=REFCLK dir=in}
L 4 -160 120 -140 120 {}
T {REFCLK} -135 114 0 0 0.2 0.2 {}
B 5 -162.5 137.5 -157.5 142.5 {name=CAL dir=in}
L 4 -160 140 -140 140 {}
T {CAL} -135 134 0 0 0.2 0.2 {}
B 5 157.5 -82.5 162.5 -77.5 {name=CAL_DONE dir=out}
L 4 160 -80 140 -80 {}
T {CAL_DONE} 135 -86 0 1 0.2 0.2 {}
B 5 157.5 -42.5 162.5 -37.5 {name=CODE0 dir=out}
L 4 160 -40 140 -40 {}
T {CODE0} 135 -46 0 1 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=CODE1 dir=out}
L 4 160 -20 140 -20 {}
T {CODE1} 135 -26 0 1 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=CODE2 dir=out}
L 4 160 0 140 0 {}
T {CODE2} 135 -6 0 1 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=CODE3 dir=out}
L 4 160 20 140 20 {}
T {CODE3} 135 14 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=CODE4 dir=out}
L 4 160 40 140 40 {}
T {CODE4} 135 34 0 1 0.2 0.2 {}
B 5 157.5 57.5 162.5 62.5 {name=CODE5 dir=out}
L 4 160 60 140 60 {}
T {CODE5} 135 54 0 1 0.2 0.2 {}
