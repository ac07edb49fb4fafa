`timescale 1ns/1ps

module sar_control_trace_tb;

  localparam real PERIOD = 27.778;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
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

  // sampler controls, one line a change
  always @(trk or tsh)
    $display("%0.3f %b %b", $realtime, trk, tsh);

  string path;
  real   stop, when;
  int    file, found, rst_level, start_level, test_level;

  // pin settings, one line a change: time in periods, rst_n, start, test_en
  initial begin
    if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("stop=%f", stop)) begin
      $display("Error: +stimulus and +stop are required");
      $finish(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("Error: cannot open %s", path);
      $finish(1);
    end
    while (!$feof(file)) begin
      found = $fscanf(file, "%f %d %d %d\n", when, rst_level, start_level, test_level);
      if (found != 4) begin
        if (!$feof(file)) begin
          $display("Error: unreadable line in %s", path);
          $finish(1);
        end
        break;
      end
      if (when * PERIOD < $realtime) begin
        $display("Error: %s is out of time order at %0.3f periods", path, when);
        $finish(1);
      end
      #(when * PERIOD - $realtime);
      rst_n = rst_level[0];
      start = start_level[0];
      test_en = test_level[0];
    end
    $fclose(file);
    #(stop * PERIOD - $realtime);
    $display("end %0.3f", $realtime);
    $finish(0);
  end

endmodule
