module sar_control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [2:0]  trim,
  input  logic        test_en,
  input  logic [3:0]  test_code,
  input  logic        cmp_main,
  input  logic        cmp_coarse,
  output logic        trk,
  output logic        tsh,
  output logic        ref_on,
  output logic        ceval,
  output logic        meval,
  output logic [2:0]  cup,
  output logic [2:0]  cdn,
  output logic [14:0] up,
  output logic [14:0] dn,
  output logic [5:0]  fup,
  output logic [5:0]  fdn,
  output logic [8:0]  aux,
  output logic [5:0]  rst,
  output logic [9:0]  dout,
  output logic        dvalid
);

  `include "caux_table.svh"
  `include "creset_table.svh"

  localparam logic [4:0] MSB_CYCLE  = 5'd8;
  localparam logic [4:0] LAST_CYCLE = 5'd17;

  // round(entry * (46 + gain) / 50) with halves rounded up, saturated at 511.
  // It is formed as entry + floor((entry * (gain - 4) + 25) / 50), biased by
  // 41 * 50 to keep the division unsigned. Over this range a multiply by
  // 1311 / 65536 divides by 50 exactly.
  function automatic logic [8:0] scale_aux(input logic [8:0] entry, input logic [2:0] gain);
    logic [11:0] numerator;
    logic [22:0] product;
    logic [9:0]  sum;
    numerator = entry * gain + 12'd2075 - {entry, 2'b00};
    product = numerator * 23'd1311;
    sum = entry + product[22:16] - 10'd41;
    scale_aux = sum[9] ? 9'd511 : sum[8:0];
  endfunction

  // The loop lets synthesis fold the table and the gain into a 7-input
  // constant table, which takes under half the cells of the arithmetic.
  function automatic logic [8:0] aux_lookup(input logic [3:0] code, input logic [2:0] gain);
    aux_lookup = 9'd0;
    for (int entry = 0; entry < 128; entry++)
      if ({code, gain} == entry[6:0])
        aux_lookup = scale_aux(caux_entry(entry[6:3]), entry[2:0]);
  endfunction

  function automatic logic [9:0] clip_code(input logic [11:0] value);
    if (value[11])
      clip_code = 10'd0;
    else if (value[10])
      clip_code = 10'd1023;
    else
      clip_code = value[9:0];
  endfunction

  // reset release synchronised to clk
  // Assertion stays asynchronous. The release reaches the other registers two
  // rising edges later, so a start that is already high is taken cleanly.
  logic [1:0] reset_sync;
  logic       core_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign core_rst_n = reset_sync[1];

  // state
  logic        busy, parked, test_mode;
  logic [4:0]  cycle;
  logic [11:0] park_count;
  logic        b1_last;
  logic        reference_q;
  logic [2:0]  cup_q, cdn_q;
  logic [14:0] up_q, dn_q;
  logic [5:0]  fup_q, fdn_q;
  logic [5:0]  rst_q;

  // sequencer
  logic        busy_next, parked_next;
  logic [4:0]  cycle_next;
  logic [11:0] park_count_next;

  always_comb begin
    busy_next = busy;
    parked_next = parked;
    cycle_next = cycle;
    park_count_next = park_count;
    if (!busy) begin
      if (start) begin
        busy_next = 1'b1;
        cycle_next = 5'd0;
      end
    end else if (parked) begin
      if (start && park_count != 12'hfff)
        park_count_next = park_count + 12'd1;
      else begin
        parked_next = 1'b0;
        cycle_next = MSB_CYCLE + 5'd1;
      end
    end else if (cycle == LAST_CYCLE) begin
      busy_next = start;
      cycle_next = 5'd0;
    end else if (cycle == MSB_CYCLE && test_mode && start) begin
      parked_next = 1'b1;
      park_count_next = 12'd0;
    end else
      cycle_next = cycle + 5'd1;
  end

  // phase outputs of the coming cycle
  logic track_next, reference_next, coarse_next, fine_next, valid_next;

  // idle in hold, so that the boost capacitors stay charged however long the idle
  assign track_next     = busy_next && cycle_next < 5'd4;
  assign reference_next = !busy_next || track_next || (cycle_next > MSB_CYCLE && cycle_next < LAST_CYCLE);
  assign coarse_next    = busy_next && cycle_next >= 5'd4 && cycle_next < MSB_CYCLE;
  assign fine_next      = busy_next && cycle_next >= 5'd10 && cycle_next < LAST_CYCLE;
  assign valid_next     = busy_next && cycle_next == LAST_CYCLE;

  // edges that close a cycle
  logic running, first_edge, coarse_edge, msb_edge, fine_edge, code_edge, last_edge;

  assign running     = busy && !parked;
  assign coarse_edge = running && cycle >= 5'd4 && cycle < MSB_CYCLE;
  assign msb_edge    = running && cycle == MSB_CYCLE - 5'd1;
  assign fine_edge   = running && cycle >= 5'd10 && cycle < LAST_CYCLE - 5'd1;
  assign code_edge   = running && cycle == LAST_CYCLE - 5'd1;
  assign last_edge   = running && cycle == LAST_CYCLE;
  assign first_edge  = start && (!busy || last_edge);

  // coarse code
  // cdn_q keeps the first three decisions until last_edge, after the code is
  // read, so only the fourth has a register of its own.
  logic [3:0] b1;

  assign b1 = {cdn_q[0], cdn_q[1], cdn_q[2], b1_last};

  // coarse decision, forced in test mode
  logic [1:0] coarse_step;
  logic       coarse_bit;

  assign coarse_step = cycle[1:0];
  assign coarse_bit  = test_mode ? test_code[3 - coarse_step] : cmp_coarse;

  // aux code for both values of the last coarse decision
  logic [3:0] msb_code;
  logic [8:0] aux_even, aux_odd;

  assign msb_code = {b1[3:1], coarse_bit};
  assign aux_even = aux_lookup({b1[3:1], 1'b0}, trim);
  assign aux_odd  = aux_lookup({b1[3:1], 1'b1}, trim);

  // code for both values of the last fine decision
  logic [11:0] fine_sum, code_sum;

  assign fine_sum = (fdn_q[0] ? 12'd32 : 12'd0) + (fdn_q[1] ? 12'd32 : 12'd0)
                  + (fdn_q[2] ? 12'd16 : 12'd0) + (fdn_q[3] ? 12'd8 : 12'd0)
                  + (fdn_q[4] ? 12'd4 : 12'd0) + (fdn_q[5] ? 12'd2 : 12'd0);
  assign code_sum = {2'b00, b1, 6'd0} + fine_sum - 12'd15;

  // clock gates
  // Enables come from registered state and start only. cmp_main and cmp_coarse
  // settle late in the low phase, and a gate's latch must hold its enable well
  // before the rising edge.
  logic park_entry;
  logic coarse_clk, msb_clk, fine_clk, code_clk, park_clk;

  assign park_entry = running && cycle == MSB_CYCLE && test_mode && start;

  sar_clock_gate coarse_gate (.clk, .enable(coarse_edge || last_edge), .gated_clk(coarse_clk));
  sar_clock_gate msb_gate (.clk, .enable(msb_edge || code_edge || last_edge), .gated_clk(msb_clk));
  sar_clock_gate fine_gate (.clk, .enable(fine_edge || last_edge), .gated_clk(fine_clk));
  sar_clock_gate code_gate (.clk, .enable(code_edge || last_edge), .gated_clk(code_clk));
  sar_clock_gate park_gate (.clk, .enable(parked || park_entry), .gated_clk(park_clk));

  // sequencer and phase outputs, clocked every cycle
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      busy <= 1'b0;
      parked <= 1'b0;
      cycle <= 5'd0;
      test_mode <= 1'b0;
      trk <= 1'b0;
      tsh <= 1'b0;
      reference_q <= 1'b1;
      ceval <= 1'b0;
      meval <= 1'b0;
      dvalid <= 1'b0;
    end else begin
      busy <= busy_next;
      parked <= parked_next;
      cycle <= cycle_next;

      trk <= track_next;
      tsh <= track_next && test_en;
      reference_q <= reference_next;
      ceval <= coarse_next;
      meval <= fine_next;
      dvalid <= valid_next;

      if (first_edge)
        test_mode <= test_en;
    end
  end

  // park counter
  always_ff @(posedge park_clk or negedge core_rst_n) begin
    if (!core_rst_n)
      park_count <= 12'd0;
    else
      park_count <= park_count_next;
  end

  // coarse group
  always_ff @(posedge coarse_clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      b1_last <= 1'b0;
      cup_q <= 3'd0;
      cdn_q <= 3'd0;
    end else begin
      if (coarse_edge) begin
        if (coarse_step == 2'd3)
          b1_last <= coarse_bit;
        else begin
          cdn_q[coarse_step] <= coarse_bit;
          cup_q[coarse_step] <= !coarse_bit;
        end
      end

      if (last_edge) begin
        cup_q <= 3'd0;
        cdn_q <= 3'd0;
      end
    end
  end

  // MSB group
  always_ff @(posedge msb_clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      up_q <= 15'd0;
      dn_q <= 15'd0;
      aux <= 9'd0;
    end else begin
      if (msb_edge) begin
        for (int k = 0; k < 15; k++) begin
          dn_q[k] <= k < msb_code;
          up_q[k] <= k >= msb_code;
        end
        aux <= coarse_bit ? aux_odd : aux_even;
      end

      if (code_edge)
        aux <= 9'd0;

      if (last_edge) begin
        up_q <= 15'd0;
        dn_q <= 15'd0;
      end
    end
  end

  // fine group
  always_ff @(posedge fine_clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      fup_q <= 6'd0;
      fdn_q <= 6'd0;
    end else begin
      if (fine_edge) begin
        fdn_q[cycle - 5'd10] <= cmp_main;
        fup_q[cycle - 5'd10] <= !cmp_main;
      end

      if (last_edge) begin
        fup_q <= 6'd0;
        fdn_q <= 6'd0;
      end
    end
  end

  // code group
  always_ff @(posedge code_clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      dout <= 10'd0;
      rst_q <= 6'd0;
    end else begin
      if (code_edge) begin
        dout <= cmp_main ? clip_code(code_sum) : clip_code(code_sum - 12'd1);
        rst_q <= creset_entry({b1, fdn_q[0], fdn_q[1], fdn_q[2]});
      end

      if (last_edge)
        rst_q <= 6'd0;
    end
  end

  // falling-edge window from c17 to c0
  // The arrays return at the falling edge of c17. ref_on waits for the falling
  // edge of c0, so that C_reset leaves vres half a cycle before vref returns.
  logic array_enable, reset_window;

  always_ff @(negedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      array_enable <= 1'b1;
      reset_window <= 1'b0;
    end else begin
      array_enable <= !last_edge;
      reset_window <= last_edge;
    end
  end

  // each output is one flip-flop, or two whose edges differ
  assign ref_on = reference_q & array_enable;
  assign cup    = cup_q & {3{array_enable}};
  assign cdn    = cdn_q & {3{array_enable}};
  assign up     = up_q & {15{array_enable}};
  assign dn     = dn_q & {15{array_enable}};
  assign fup    = fup_q & {6{array_enable}};
  assign fdn    = fdn_q & {6{array_enable}};
  assign rst    = rst_q & {6{reset_window}};

endmodule
