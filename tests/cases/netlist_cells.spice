* Small cell library for the netlist converter's tests

.subckt tinv Y A VDD VSS
XP0 Y A VDD VDD pdev w=1u l=0.13u
XN0 Y A VSS VSS ndev w=1u l=0.13u
.ends

.subckt tnand Y A B VDD VSS
XP0 Y A VDD VDD pdev w=1u l=0.13u
XP1 Y B VDD VDD pdev w=1u l=0.13u
XN0 Y A n1 VSS ndev w=1u l=0.13u
XN1 n1 B VSS VSS ndev w=1u l=0.13u
.ends

.subckt tfill VDD VSS
.ends
