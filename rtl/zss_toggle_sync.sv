// Toggle synchroniser

module zss_toggle_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic toggle,
  output logic event_pulse
);

  logic [2:0] sync;

  // Two flops to settle, the third to see the change
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= '0;
    else        sync <= {sync[1:0], toggle};
  end
  assign event_pulse = sync[2] != sync[1];

endmodule
