// Wake-up sequencer: releases the bias, the LNA and the TIA clamp in turn after EN rises, then raises READY.
`timescale 1ns / 1ps

module sequencer #(
    parameter int LNA_COUNT   = 8,
    parameter int CLAMP_COUNT = 10,
    parameter int READY_COUNT = 22
) (
    input  logic CLK,
    input  logic EN,
    output logic BIAS_EN,
    output logic LNA_EN,
    output logic CLAMP,
    output logic READY
);

  logic gated_clk;
  logic en_meta, en_sync;
  logic [5:0] count;

  // CLOCK GATE
  // EN low stops the clock at the root of the tree, so that a clock left
  // running in power-down switches no clock buffer or flip-flop.
`ifdef SYNTHESIS
  sg13g2_lgcp_1 clock_gate (
      .CLK (CLK),
      .GATE(EN),
      .GCLK(gated_clk)
  );
`else
  // The cell's function, for Icarus and the d_cosim runs
  logic gate_open;

  always_latch if (!CLK) gate_open = EN;

  assign gated_clk = CLK && gate_open;
`endif

  // EN SYNCHRONISER
  always_ff @(posedge gated_clk or negedge EN) begin
    if (!EN) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // SATURATING COUNT
  // The count also clears on every clock while en_sync is low. A runt EN pulse
  // can reach the synchroniser's reset pins and miss some of the count's, and
  // the wake-up must then start again from zero.
  always_ff @(posedge gated_clk or negedge EN) begin
    if (!EN) count <= '0;
    else if (!en_sync) count <= '0;
    else if (count != '1) count <= count + 6'd1;
  end

  // ENABLES
  always_ff @(posedge gated_clk or negedge EN) begin
    if (!EN) begin
      BIAS_EN <= 1'b0;
      LNA_EN  <= 1'b0;
      CLAMP   <= 1'b1;
      READY   <= 1'b0;
    end else begin
      BIAS_EN <= en_sync;
      LNA_EN  <= en_sync && count >= LNA_COUNT;
      CLAMP   <= !(en_sync && count >= CLAMP_COUNT);
      READY   <= en_sync && count >= READY_COUNT;
    end
  end

endmodule
