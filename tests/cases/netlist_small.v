module small (a,
    b,
    y,
    VDD,
    VSS);
 input a;
 input b;
 output y;
 inout VDD;
 inout VSS;

 wire \n[0] ;
 wire _1_;

 // two gates, a dummy load and a fill
 tnand u1 (.A(a),
    .B(b),
    .Y(\n[0] ),
    .VDD(VDD),
    .VSS(VSS));
 tinv \u2$x  (.A(\n[0] ),
    .Y(y),
    .VDD(VDD),
    .VSS(VSS));
 tinv load0 (.A(y),
    .VDD(VDD),
    .VSS(VSS));
 tfill FILLER_0_1 (.VDD(VDD),
    .VSS(VSS));
endmodule
