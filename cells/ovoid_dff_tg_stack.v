// ============================================================================
// ovoid_dff_tg_stack.v : functional model of a read register leaf
// ============================================================================
// Rising-edge D flip-flop. Delays and timing checks come with the Liberty.

module ovoid_dff_tg_stack (CLK, D, Q, VPWR, VGND, VPB);
    input  CLK;
    input  D;
    output Q;
    inout  VPWR;
    inout  VGND;
    inout  VPB;

    reg state;
    always @(posedge CLK) state <= D;
    assign Q = state;
endmodule
