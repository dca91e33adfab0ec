// Set flip-flop mapping

// Map an asynchronous-set flop onto a reset flop that stores the inverse and
// drives Q from its Q_N pin. The library has no set flop, and the usual mapping
// would leave an inverter between the register and the output.
module \$_DFF_PN1_ (input D, input C, input R, output Q);
    wire stored;
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(~D), .RESET_B(R), .Q(stored), .Q_N(Q));
endmodule
