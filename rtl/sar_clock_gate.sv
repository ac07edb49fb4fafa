// integrated clock gate
// Synthesis maps it to the kit's cell. The model latches enable while clk is
// low, so a change of enable after the rising edge cannot cut or add a pulse.
module sar_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk)
      enable_latched <= enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
