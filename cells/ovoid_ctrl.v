// ============================================================================
// ovoid_ctrl.v : functional model of the control slice
// ============================================================================

module ovoid_ctrl (CLK, REN, STBY, EVAL, GCLK, RE, PCH, EV, VPWR, VGND);
    input  CLK;
    input  REN;
    input  STBY;
    input  EVAL;
    output GCLK;
    output RE;
    output PCH;
    output EV;
    inout  VPWR;
    inout  VGND;

    // first REN latch, open while CLK is high; second, open while CLK is low
    reg first, second;
    always @(CLK or REN or STBY)
        if (STBY)     first = 1'b0;
        else if (CLK) first = REN;
    always @(CLK or first or STBY)
        if (STBY)      second = 1'b0;
        else if (!CLK) second = first;

    assign GCLK = CLK & second;
    assign RE   = ~CLK & first & ~STBY;
    assign PCH  = ~RE;
    assign EV   = EVAL & ~STBY;
endmodule
