`timescale 1ns/1ps

module sar_control_tb;

  localparam real PERIOD  = 27.778;
  localparam real QUARTER = PERIOD / 4.0;
  localparam int  MAX_PARK = 4096;
  localparam int  REPORT_LIMIT = 30;

  `include "caux_table.svh"
  `include "creset_table.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [2:0]  trim = 3'd4;
  logic        test_en = 1'b0;
  logic [3:0]  test_code = 4'd0;
  logic        cmp_main = 1'b0;
  logic        cmp_coarse = 1'b0;

  logic        trk, tsh, ref_on, ceval, meval, dvalid;
  logic [2:0]  cup, cdn;
  logic [14:0] up, dn;
  logic [5:0]  fup, fdn;
  logic [8:0]  aux;
  logic [5:0]  rst;
  logic [9:0]  dout;

  sar_control dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  int failures = 0;
  int conversions = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // behavioural converter
  localparam int RESIDUE = 0, RANDOM = 1, ALL_ONES = 2, ALL_ZEROS = 3;

  real level = 0.0;
  real coarse_offset = 0.0;
  int  comparator_mode = RESIDUE;

  function automatic real coarse_estimate();
    real estimate = 512.0;
    for (int k = 0; k < 3; k++)
      estimate += (cdn[k] ? 256.0 / (1 << k) : 0.0) - (cup[k] ? 256.0 / (1 << k) : 0.0);
    return estimate;
  endfunction

  function automatic real main_estimate();
    real estimate = 512.0;
    real weights [6] = '{16.0, 16.0, 8.0, 4.0, 2.0, 1.0};
    for (int k = 0; k < 15; k++)
      estimate += (dn[k] ? 32.0 : 0.0) - (up[k] ? 32.0 : 0.0);
    for (int g = 0; g < 6; g++)
      estimate += (fdn[g] ? weights[g] : 0.0) - (fup[g] ? weights[g] : 0.0);
    return estimate;
  endfunction

  function automatic logic decide(input real input_level, input real estimate);
    case (comparator_mode)
      RANDOM:    return logic'($urandom % 2);
      ALL_ONES:  return 1'b1;
      ALL_ZEROS: return 1'b0;
      default:   return input_level > estimate;
    endcase
  endfunction

  // comparators decide while the clock is low and reset after the rising
  // edge. Outside their windows they show random levels, so that a capture at
  // the wrong edge fails.
  always @(negedge clk) begin
    #3;
    cmp_coarse = ceval ? decide(level + coarse_offset, coarse_estimate()) : logic'($urandom % 2);
    cmp_main   = meval ? decide(level, main_estimate()) : logic'($urandom % 2);
  end

  always @(posedge clk) begin
    #1;
    cmp_coarse = logic'($urandom % 2);
    cmp_main   = logic'($urandom % 2);
  end

  // reference sequence
  int        phase = -1;
  bit        parked = 1'b0;
  int        park_cycles = 0;
  bit        after_last = 1'b0;
  bit        test_mode = 1'b0;
  bit        test_seen = 1'b0;
  logic [3:0] b1_model = 4'd0;
  logic [6:0] fine_model = 7'd0;
  int        trim_model = 4;
  int        code_model = 0;
  int        release_edges = 0;

  function automatic int exact_aux(input int entry, input int gain);
    int value = (entry * (46 + gain) * 2 + 50) / 100;
    return value > 511 ? 511 : value;
  endfunction

  function automatic int clip(input int value);
    return value < 0 ? 0 : (value > 1023 ? 1023 : value);
  endfunction

  function automatic int model_code(input logic [3:0] coarse, input logic [6:0] fine);
    int weights [6] = '{16, 16, 8, 4, 2, 1};
    int value = 64 * coarse + 32;
    for (int g = 0; g < 6; g++)
      value += fine[g] ? weights[g] : -weights[g];
    if (!fine[6])
      value -= 1;
    return clip(value);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase = -1;
      parked = 1'b0;
      after_last = 1'b0;
      test_seen = 1'b0;
      code_model = 0;
      release_edges = 2;
    end else if (release_edges > 0) begin
      release_edges--;
    end else begin
      if (!parked) begin
        if (phase >= 4 && phase <= 7)
          b1_model[7 - phase] = test_mode ? test_code[7 - phase] : cmp_coarse;
        if (phase == 7)
          trim_model = trim;
        if (phase >= 10 && phase <= 16)
          fine_model[phase - 10] = cmp_main;
      end
      test_seen = test_en;
      after_last = phase == 17;

      if (phase == -1 || (phase == 17 && !parked)) begin
        if (start) begin
          phase = 0;
          test_mode = test_en;
        end else
          phase = -1;
      end else if (parked) begin
        if (!start || park_cycles == MAX_PARK) begin
          parked = 1'b0;
          phase = 9;
        end else
          park_cycles++;
      end else if (phase == 8 && test_mode && start) begin
        parked = 1'b1;
        park_cycles = 1;
      end else
        phase++;

      if (phase == 17)
        code_model = model_code(b1_model, fine_model);
    end
  end

  // output check at the middle of every half cycle
  bit checking = 1'b1;

  task automatic compare(input string name, input logic [31:0] actual, input logic [31:0] expected);
    if (actual !== expected)
      fail($sformatf("%s = %0h, expected %0h in phase %0d, parked %0d", name, actual, expected,
                     phase, parked));
  endtask

  task automatic check_outputs(input bit low_half);
    bit idle = phase == -1;
    bit returned = phase == 17 && low_half;
    logic [2:0]  cup_e = 3'd0, cdn_e = 3'd0;
    logic [14:0] up_e = 15'd0, dn_e = 15'd0;
    logic [5:0]  fup_e = 6'd0, fdn_e = 6'd0;
    logic        trk_e, ref_e;

    trk_e = phase >= 0 && phase <= 3;
    ref_e = ((idle || trk_e) && (low_half || !after_last)) || (phase >= 9 && phase <= 16 && !parked);
    for (int k = 0; k < 3; k++)
      if (phase >= 5 + k && !returned) begin
        cdn_e[k] = b1_model[3 - k];
        cup_e[k] = !b1_model[3 - k];
      end
    for (int k = 0; k < 15; k++)
      if (phase >= 8 && !returned) begin
        dn_e[k] = k < b1_model;
        up_e[k] = k >= b1_model;
      end
    for (int g = 0; g < 6; g++)
      if (phase >= 11 + g && !returned) begin
        fdn_e[g] = fine_model[g];
        fup_e[g] = !fine_model[g];
      end

    compare("trk", trk, trk_e);
    compare("tsh", tsh, trk_e && test_seen);
    compare("ref_on", ref_on, ref_e);
    compare("ceval", ceval, phase >= 4 && phase <= 7);
    compare("meval", meval, phase >= 10 && phase <= 16);
    compare("cup", cup, cup_e);
    compare("cdn", cdn, cdn_e);
    compare("up", up, up_e);
    compare("dn", dn, dn_e);
    compare("fup", fup, fup_e);
    compare("fdn", fdn, fdn_e);
    compare("aux", aux, (phase >= 8 && phase <= 16) ? exact_aux(caux_entry(b1_model), trim_model) : 0);
    compare("rst", rst, returned ? creset_entry({b1_model, fine_model[0], fine_model[1], fine_model[2]}) : 6'd0);
    compare("dvalid", dvalid, phase == 17);
    compare("dout", dout, code_model);
  endtask

  always @(posedge clk) begin
    #(QUARTER);
    if (checking)
      check_outputs(1'b0);
  end

  always @(negedge clk) begin
    #(QUARTER);
    if (checking)
      check_outputs(1'b1);
  end

  // stimulus helpers, each entered just after a rising edge
  task automatic next_cycle();
    @(posedge clk);
    #5;
  endtask

  task automatic wait_phase(input int target, input int limit);
    int count = 0;
    while (phase != target) begin
      next_cycle();
      if (++count > limit) begin
        fail($sformatf("phase %0d not reached in %0d cycles", target, limit));
        return;
      end
    end
  endtask

  // one conversion; returns just after the rising edge of its c17
  task automatic convert(input real input_level, input real offset, input int mode);
    int ideal;
    level = input_level;
    coarse_offset = offset;
    comparator_mode = mode;
    start = 1'b1;
    if (phase == 17)
      next_cycle();
    wait_phase(17, MAX_PARK + 40);
    conversions++;

    if (dout !== code_model)
      fail($sformatf("dout %0d, decisions give %0d", dout, code_model));
    if (mode == RESIDUE && !test_mode) begin
      ideal = clip($rtoi($floor(input_level)));
      if (dout !== ideal)
        fail($sformatf("level %0.2f offset %0.1f: dout %0d, expected %0d", input_level, offset, dout, ideal));
    end
  endtask

  task automatic go_idle();
    start = 1'b0;
    next_cycle();
    wait_phase(-1, 40);
    repeat (3) next_cycle();
  endtask

  // test mode: park for the given number of cycles, or the full limit
  task automatic convert_test(input logic [3:0] code, input int park_length, input real input_level);
    int parked_for = 0;
    test_en = 1'b1;
    test_code = code;
    level = input_level;
    coarse_offset = 0.0;
    comparator_mode = RESIDUE;
    start = 1'b1;
    if (phase == 17)
      next_cycle();
    wait_phase(8, 40);
    if (park_length == 0)
      start = 1'b0;
    next_cycle();
    while (parked) begin
      parked_for++;
      if (parked_for == park_length)
        start = 1'b0;
      next_cycle();
      if (parked_for > MAX_PARK) begin
        fail("park does not end");
        break;
      end
    end
    if (phase != 9)
      fail($sformatf("after the park phase is %0d", phase));
    if (parked_for != (park_length == 0 ? 0 : (park_length > MAX_PARK ? MAX_PARK : park_length)))
      fail($sformatf("parked for %0d cycles, expected %0d", parked_for, park_length));
    wait_phase(17, 20);
    conversions++;
    if (dout !== code_model)
      fail($sformatf("test code %0d: dout %0d, decisions give %0d", code, dout, code_model));
    if (b1_model !== code)
      fail($sformatf("test code %0d taken as %0d", code, b1_model));
    start = 1'b0;
    next_cycle();
    test_en = 1'b0;
    wait_phase(-1, 40);
    next_cycle();
  endtask

  real fixed_levels [36] = '{-1500.5, -40.3, -16.5, -0.6, 0.4, 5.5, 31.5, 32.5, 63.3, 63.8, 64.2,
                             64.9, 127.6, 128.3, 255.5, 447.7, 448.4, 511.2, 511.9, 512.1, 512.8,
                             575.5, 639.9, 640.2, 767.4, 895.6, 959.1, 959.7, 960.3, 1000.5,
                             1023.2, 1023.9, 1024.3, 1039.5, 1060.7, 2500.5};
  real threshold_distances [4] = '{-15.7, -0.4, 0.4, 15.7};
  real coarse_offsets [5] = '{-16.0, -12.5, 0.0, 12.5, 16.0};
  real random_level, random_offset;

  initial begin
    // reset
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #3 rst_n = 1'b1;
    repeat (4) next_cycle();

    // scaling, every entry and trim
    for (int entry = 0; entry < 512; entry++)
      for (int gain = 0; gain < 8; gain++)
        if (dut.scale_aux(entry, gain) !== exact_aux(entry, gain))
          fail($sformatf("scale_aux(%0d, %0d) = %0d, expected %0d", entry, gain,
                         dut.scale_aux(entry, gain), exact_aux(entry, gain)));

    // fixed levels, back to back
    foreach (fixed_levels[i])
      convert(fixed_levels[i], 0.0, RESIDUE);
    go_idle();

    // coarse thresholds with coarse offset
    for (int k = 1; k < 16; k++)
      foreach (threshold_distances[j])
        foreach (coarse_offsets[m])
          convert(64.0 * k + threshold_distances[j], coarse_offsets[m], RESIDUE);
    go_idle();

    // random levels and offsets
    for (int i = 0; i < 300; i++) begin
      random_level = ($urandom % 1224000) / 1000.0 - 100.0 + 0.0005;
      random_offset = ($urandom % 32001) / 1000.0 - 16.0;
      convert(random_level, random_offset, RESIDUE);
      if (i % 50 == 49)
        go_idle();
    end
    go_idle();

    // every coarse code at every trim
    for (int gain = 0; gain < 8; gain++) begin
      trim = gain;
      next_cycle();
      for (int code = 0; code < 16; code++)
        convert(64.0 * code + 20.3 + gain, 0.0, RESIDUE);
      go_idle();
    end
    trim = 3'd4;

    // decision sequences that run off either end
    convert(0.0, 0.0, ALL_ONES);
    if (dout !== 10'd1023)
      fail($sformatf("all ones give %0d", dout));
    convert(0.0, 0.0, ALL_ZEROS);
    if (dout !== 10'd0)
      fail($sformatf("all zeros give %0d", dout));
    for (int i = 0; i < 400; i++)
      convert(0.0, 0.0, RANDOM);
    go_idle();

    // test mode, every code and a range of park lengths
    for (int code = 0; code < 16; code++)
      convert_test(code, code % 4 == 0 ? 0 : code, 64.0 * ((code + 5) % 16) + 7.5);
    convert_test(4'd9, MAX_PARK + 1, 600.5);
    convert_test(4'd3, MAX_PARK, 200.5);

    // start held low, then a conversion after a long idle
    repeat (50) next_cycle();
    convert(700.7, 0.0, RESIDUE);
    go_idle();

    // asynchronous reset in the middle of a conversion
    convert(300.3, 0.0, RESIDUE);
    wait_phase(12, 20);
    #4 rst_n = 1'b0;
    #1 check_outputs(clk == 1'b0);
    if (dout !== 10'd0 || dvalid !== 1'b0)
      fail("reset does not clear the code");
    #20 rst_n = 1'b1;
    start = 1'b0;
    repeat (3) next_cycle();
    convert(812.9, 0.0, RESIDUE);
    go_idle();

    // reset released while start is high
    start = 1'b1;
    #7 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    convert(450.5, 0.0, RESIDUE);
    go_idle();

    $display("sar_control_tb: %0d conversions", conversions);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(PERIOD * 60000);
    $display("sar_control_tb: time limit reached");
    $fatal(1, "sar_control_tb did not finish");
  end

endmodule
