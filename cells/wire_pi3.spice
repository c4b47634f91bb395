* 3-segment pi wire
.subckt wire_pi3 A B VSS r=10 c=1f

* estimated metal 1 load, scaled by the corner's wire_r and wire_c
R1 A N1 {r*wire_r/3}
R2 N1 N2 {r*wire_r/3}
R3 N2 B {r*wire_r/3}
C0 A VSS {c*wire_c/6}
C1 N1 VSS {c*wire_c/3}
C2 N2 VSS {c*wire_c/3}
C3 B VSS {c*wire_c/6}
.ends
