// Reset bench of the wake-up sequencer: no output may be unknown once EN has fallen.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 20.0;

  logic clk;
  logic en;
  logic clock_running = 1'b0;
  logic watching = 1'b0;
  int unknown = 0;
  int samples = 0;

  logic bias_en, lna_en, clamp, ready;

  sequencer dut (
      .CLK(clk),
      .EN(en),
      .BIAS_EN(bias_en),
      .LNA_EN(lna_en),
      .CLAMP(clamp),
      .READY(ready)
  );

  // CLOCK
  always begin
    #(PERIOD / 2);
    if (clock_running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // SAMPLING
  // Samples fall 0.5 ns off the clock edges, every nanosecond.
  initial begin
    #0.5;
    forever begin
      if (watching) begin
        samples++;
        check("BIAS_EN", bias_en);
        check("LNA_EN", lna_en);
        check("CLAMP", clamp);
        check("READY", ready);
      end
      #1;
    end
  end

  task automatic check(input string name, input logic level);
    if ($isunknown(level)) begin
      if (unknown < 20) $display("UNKNOWN at %0.3f ns: %s=%b", $realtime, name, level);
      unknown++;
    end
  endtask

  // Every register of the sequencer
  task automatic scramble();
    dut.gate_open = 1'bx;
    dut.en_meta = 1'bx;
    dut.en_sync = 1'bx;
    dut.count = 'x;
    dut.BIAS_EN = 1'bx;
    dut.LNA_EN = 1'bx;
    dut.CLAMP = 1'bx;
    dut.READY = 1'bx;
  endtask

  task automatic fall_and_wake(input string label);
    en = 1'b0;
    #0.001;
    watching = 1'b1;
    #(5 * PERIOD);
    en = 1'b1;
    #(60 * PERIOD + 3.0);
    $display("%s: %0d unknown so far", label, unknown);
  endtask

  initial begin
    // Power-up: clock and EN unknown, every register unknown
    clk = 1'bx;
    en = 1'bx;
    #5;
    fall_and_wake("EN from unknown, clock unknown");
    watching = 1'b0;

    // Unknown registers, EN high, clock running
    clk = 1'b0;
    clock_running = 1'b1;
    #(3 * PERIOD + 7.0);
    scramble();
    #(10 * PERIOD);
    fall_and_wake("EN from high, clock running");
    watching = 1'b0;

    // Unknown registers, EN high, clock stopped low
    clock_running = 1'b0;
    #(PERIOD);
    clk = 1'b0;
    scramble();
    #(10 * PERIOD);
    en = 1'b0;
    #0.001;
    watching = 1'b1;
    #(5 * PERIOD);
    clock_running = 1'b1;
    fall_and_wake("EN from high, clock stopped");
    watching = 1'b0;

    // Unknown registers, EN falling with the clock edge
    @(posedge clk);
    scramble();
    @(posedge clk);
    fall_and_wake("EN falling on a clock edge");

    $display("sequencer_reset_tb: %0d unknown outputs in %0d samples", unknown, samples);
    $finish;
  end

endmodule
