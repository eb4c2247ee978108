module wires_small (
  drv0_A,
  rcv0_Y,
  rcv1_Y
);
  input drv0_A;
  output rcv0_Y;
  output rcv1_Y;

  wire met1_25_inv_1;
  wire met2_25_inv_1;

  sky130_fd_sc_hd__inv_1 drv0 (.A(drv0_A), .Y(met1_25_inv_1));
  sky130_fd_sc_hd__inv_1 rcv0 (.A(met1_25_inv_1), .Y(rcv0_Y));

  sky130_fd_sc_hd__inv_1 drv1 (.Y(met2_25_inv_1));
  sky130_fd_sc_hd__inv_1 rcv1 (.A(met2_25_inv_1), .Y(rcv1_Y));
endmodule
