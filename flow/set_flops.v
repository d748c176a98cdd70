// ============================================================================
// set_flops.v    Reset-to-one flip-flops on the kit's cleared flip-flop
// ============================================================================

// The kit's only flip-flop with an asynchronous set is a scan cell whose Q is
// slow. A register that resets to one is therefore a cleared sg13g2_dfrbp_1
// that stores the complement and is read at Q_N, so that no gate follows it.

module \$_DFF_PN1_ (input D, input C, input R, output Q);
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(~D), .RESET_B(R), .Q(), .Q_N(Q));
endmodule

module \$_DFF_NN1_ (input D, input C, input R, output Q);
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(~C), .D(~D), .RESET_B(R), .Q(), .Q_N(Q));
endmodule
