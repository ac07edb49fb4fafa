`timescale 1ns/1ps

// The Icarus shim of d_cosim passes each port as one 32-bit word and hangs on
// wider ones, so the 79 outputs leave in five vectors. Bit 0 of each vector is
// the first SPICE node.
module sar_control_cosim (
  input  logic [0:12] pins,
  output logic [0:10] phase,
  output logic [0:29] msb,
  output logic [0:11] fine,
  output logic [0:14] banks,
  output logic [0:10] code
);

  logic [2:0]  cup, cdn;
  logic [14:0] up, dn;
  logic [5:0]  fup, fdn;
  logic [8:0]  aux;
  logic [5:0]  rst;
  logic [9:0]  dout;

  sar_control logic_core (
    .clk        (pins[0]),
    .rst_n      (pins[1]),
    .start      (pins[2]),
    .trim       ({pins[5], pins[4], pins[3]}),
    .test_en    (pins[6]),
    .test_code  ({pins[10], pins[9], pins[8], pins[7]}),
    .cmp_main   (pins[11]),
    .cmp_coarse (pins[12]),
    .trk        (phase[0]),
    .tsh        (phase[1]),
    .ref_on     (phase[2]),
    .ceval      (phase[3]),
    .meval      (phase[4]),
    .cup        (cup),
    .cdn        (cdn),
    .up         (up),
    .dn         (dn),
    .fup        (fup),
    .fdn        (fdn),
    .aux        (aux),
    .rst        (rst),
    .dout       (dout),
    .dvalid     (code[10])
  );

  // index 0 of every bus first, as in the SPICE port order
  for (genvar k = 0; k < 3; k++) begin : coarse_bits
    assign phase[5 + k] = cup[k];
    assign phase[8 + k] = cdn[k];
  end

  for (genvar k = 0; k < 15; k++) begin : msb_bits
    assign msb[k] = up[k];
    assign msb[15 + k] = dn[k];
  end

  for (genvar k = 0; k < 6; k++) begin : fine_bits
    assign fine[k] = fup[k];
    assign fine[6 + k] = fdn[k];
  end

  for (genvar k = 0; k < 9; k++) begin : aux_bits
    assign banks[k] = aux[k];
  end

  for (genvar k = 0; k < 6; k++) begin : reset_bits
    assign banks[9 + k] = rst[k];
  end

  for (genvar k = 0; k < 10; k++) begin : code_bits
    assign code[k] = dout[k];
  end

endmodule
