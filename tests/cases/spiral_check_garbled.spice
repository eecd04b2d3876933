* A spiral netlist cut short in its resistor line.
.subckt crescent_spiral_n2_d160_w10_s2 A B
R0 A
.ends crescent_spiral_n2_d160_w10_s2
