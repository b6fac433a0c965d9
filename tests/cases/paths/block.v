module cml_demo1 (IN, IN_N, OUT, OUT_N, VDD, VSS);
    input IN;
    input IN_N;
    output OUT;
    output OUT_N;
    inout VDD;
    inout VSS;
    wire n1;
    wire n1_N;
    cml_buf buf1 (.A(IN), .A_N(IN_N), .Y(n1), .Y_N(n1_N), .VBN(VBN), .VBP(VBP), .VDD(VDD), .VSS(VSS));
    cml_buf buf2 (.A(n1), .A_N(n1_N), .Y(OUT), .Y_N(OUT_N), .VBN(VBN), .VBP(VBP), .VDD(VDD), .VSS(VSS));
endmodule
