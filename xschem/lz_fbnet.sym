v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 0 100 0 100 140 -100 140 -100 0 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=IN dir=inout}
T {IN} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=OUT dir=inout}
T {OUT} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VG1 dir=in}
T {VG1} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VG2 dir=in}
T {VG2} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VG3 dir=in}
T {VG3} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VSS dir=inout}
T {VSS} -95 114 0 0 0.2 0.2 {}
T {@symname} 0 145 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -25 0 0 0.3 0.3 {hcenter=true}
