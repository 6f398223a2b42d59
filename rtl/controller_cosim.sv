// ---------------------------------------------------------------------------
// controller_cosim.sv    controller with packed ports for d_cosim
// ---------------------------------------------------------------------------

// d_cosim takes the port order from the class that Verilator generates, not
// from the module, so the co-simulated top keeps one input and one output
// vector. It lists the bits of each from the MSB down: the SPICE instance
// reads [clk arst_n cmp] and [en_s1_wake ... en_strobe rst_sync_n].

module controller_cosim (
  input  logic [2:0]  din,
  output logic [11:0] dout
);

  controller_top top (
    .clk         (din[2]),
    .arst_n      (din[1]),
    .cmp         (din[0]),
    .en_s1_wake  (dout[11]),
    .en_s1_small (dout[10]),
    .en_s1_large (dout[9]),
    .en_seg1     (dout[8]),
    .en_seg2     (dout[7]),
    .en_seg5     (dout[6]),
    .en_s3_small (dout[5]),
    .en_s3_large (dout[4]),
    .en_s4_small (dout[3]),
    .en_s4_large (dout[2]),
    .en_strobe   (dout[1]),
    .rst_sync_n  (dout[0])
  );

endmodule
