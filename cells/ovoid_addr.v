// ============================================================================
// ovoid_addr.v : functional model of the address input latch
// ============================================================================

module ovoid_addr (CLK, A, AT, AF, VPWR, VGND);
    input  CLK;
    input  A;
    output AT;
    output AF;
    inout  VPWR;
    inout  VGND;

    reg state;
    always @(CLK or A) if (CLK) state = A;
    assign AT = state;
    assign AF = ~state;
endmodule
