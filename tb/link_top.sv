// Two ends of the logic bench joined by their sideband wires. The bench
// can cut the wires into the near end, to play a partner that never answers.
`timescale 1ps / 1ps
module link_top #(
  parameter int NEAR_LEADER    = 1,
  parameter int FAR_TX_OFFSET  = 211,
  parameter int NEAR_RX_OFFSET = 157,
  parameter int FAR_RX_OFFSET  = 389
);

  logic       cut_to_near = 1'b0;
  wire        near_toggle, far_toggle, near_pass, far_pass;
  wire  [2:0] near_phase, far_phase;

  link_end #(.LEADER(NEAR_LEADER), .TX_OFFSET(0), .RX_OFFSET(NEAR_RX_OFFSET)) near (
    .sb_toggle_i(far_toggle & !cut_to_near), .sb_phase_i(far_phase & {3{!cut_to_near}}),
    .sb_pass_i(far_pass & !cut_to_near),
    .sb_toggle_o(near_toggle), .sb_phase_o(near_phase), .sb_pass_o(near_pass)
  );

  link_end #(.LEADER(1 - NEAR_LEADER), .TX_OFFSET(FAR_TX_OFFSET), .RX_OFFSET(FAR_RX_OFFSET)) far (
    .sb_toggle_i(near_toggle), .sb_phase_i(near_phase), .sb_pass_i(near_pass),
    .sb_toggle_o(far_toggle), .sb_phase_o(far_phase), .sb_pass_o(far_pass)
  );

endmodule
