// ============================================================================
// ovoid_dec.v : functional model of the decoder row slice
// ============================================================================
// The two NAND gates of EQ and EQB hold each other only to order their edges,
// so in steady state EQ follows EV and EQB is its complement.

module ovoid_dec (S0, S1, S2, S3, S4, S5, RE, EV, RWL, EQ, EQB, VPWR, VGND);
    input  S0, S1, S2, S3, S4, S5;
    input  RE;
    input  EV;
    output RWL;
    output EQ;
    output EQB;
    inout  VPWR;
    inout  VGND;

    assign RWL = S0 & S1 & S2 & S3 & S4 & S5 & RE;
    assign EQ  = EV;
    assign EQB = ~EV;
endmodule
