// Self-checking bench of the wake-up sequencer, alone and inside the receiver model.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 20.0;
  localparam real BAND = 5e-3;           // V, settled band of every output
  localparam real FINAL_WINDOW = 200.0;  // ns, mean taken as the final value
  localparam real HOLD_AFTER = 2000.0;   // ns of run after READY
  localparam int SYNC_EDGES = 3;         // clock edges from EN to BIAS_EN
  localparam int SAMPLES = 8192;

  logic clk = 1'b0;
  logic en = 1'b1;
  logic clock_running = 1'b1;
  real rf_i = 0.0, rf_q = 0.0;

  logic bias_en, lna_en, clamp, sequencer_ready;
  real out_ip, out_in, out_qp, out_qn;
  logic ready;

  int failures = 0;
  int edges = 0;
  logic expect_reset = 1'b0;

  // A second copy of the sequencer runs beside the model's own, so that its
  // enables can be watched. Both see the same pins and must agree on READY.
  sequencer dut (
      .CLK(clk),
      .EN(en),
      .BIAS_EN(bias_en),
      .LNA_EN(lna_en),
      .CLAMP(clamp),
      .READY(sequencer_ready)
  );

  subvane_rx model (
      .rf_i(rf_i),
      .rf_q(rf_q),
      .clk(clk),
      .en(en),
      .out_ip(out_ip),
      .out_in(out_in),
      .out_qp(out_qp),
      .out_qn(out_qn),
      .ready(ready)
  );

  // CLOCK
  // Stopping waits for a falling edge, so the clock always rests low.
  always begin
    #(PERIOD / 2);
    if (clock_running || clk) clk = !clk;
  end

  always @(posedge en) edges = 0;
  always @(posedge clk) if (en) edges++;

  task automatic fail(input string message);
    $display("FAIL at %0.3f ns: %s", $realtime, message);
    failures++;
  endtask

  function automatic bit at_reset();
    return bias_en === 1'b0 && lna_en === 1'b0 && clamp === 1'b1 && sequencer_ready === 1'b0 && ready === 1'b0;
  endfunction

  function automatic string levels();
    return $sformatf("BIAS_EN=%b LNA_EN=%b CLAMP=%b READY=%b model ready=%b", bias_en, lna_en, clamp, sequencer_ready,
                     ready);
  endfunction

  // Any move away from the reset state while one is expected
  always @(bias_en or lna_en or clamp or sequencer_ready or ready)
    if (expect_reset && !at_reset()) fail({"left the reset state: ", levels()});

  // Places the next EN edge this far after a rising clock edge.
  task automatic after_edge(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic check_reset(input string where);
    if (!at_reset()) fail({where, ": not in the reset state: ", levels()});
  endtask

  task automatic reset_sequencer();
    after_edge(5.0);
    en = 1'b0;
    #1;
    check_reset("after EN fell");
    repeat (4) @(posedge clk);
  endtask

  // WAKE-UP WITH SETTLING
  real trace[4][SAMPLES];
  real sample_time[SAMPLES];

  task automatic wake_up();
    int bias_edge = -1, lna_edge = -1, clamp_edge = -1, ready_edge = -1;
    int changes = 0;
    int last_edge;
    int count = 0;
    int last_outside = -1;
    real ready_time = -1.0, clamp_time = -1.0, rise_time, end_time;
    real final_value[4];
    logic [3:0] previous;
    int mean_count;

    reset_sequencer();
    after_edge(7.0);
    en = 1'b1;
    rise_time = $realtime;
    previous = {bias_en, lna_en, clamp, sequencer_ready};
    last_edge = SYNC_EDGES + dut.READY_COUNT + 70;  // past saturation of the 6-bit count

    #0.5;
    end_time = -1.0;
    while (end_time < 0.0 || $realtime < end_time || edges <= last_edge) begin
      if (count < SAMPLES) begin
        sample_time[count] = $realtime;
        trace[0][count] = out_ip;
        trace[1][count] = out_in;
        trace[2][count] = out_qp;
        trace[3][count] = out_qn;
        count++;
      end

      if (ready !== sequencer_ready) fail($sformatf("model ready=%b but sequencer READY=%b", ready, sequencer_ready));
      if ({bias_en, lna_en, clamp, sequencer_ready} !== previous) begin
        changes++;
        if (bias_en !== previous[3]) bias_edge = edges;
        if (lna_en !== previous[2]) lna_edge = edges;
        if (clamp !== previous[1]) begin
          clamp_edge = edges;
          clamp_time = $realtime;
        end
        if (sequencer_ready !== previous[0]) ready_edge = edges;
        previous = {bias_en, lna_en, clamp, sequencer_ready};
      end
      if (ready === 1'b1 && ready_time < 0.0) begin
        ready_time = $realtime;
        end_time = ready_time + HOLD_AFTER;
      end
      if (end_time < 0.0 && edges > last_edge) begin
        fail("READY never rose");
        end_time = $realtime;
      end
      #1;
    end

    // Order and counts
    if (changes != 4) fail($sformatf("%0d output changes during wake-up, not 4", changes));
    if (bias_edge != SYNC_EDGES)
      fail($sformatf("BIAS_EN rose at clock %0d after EN, not %0d", bias_edge, SYNC_EDGES));
    if (lna_edge != SYNC_EDGES + dut.LNA_COUNT)
      fail($sformatf("LNA_EN rose at clock %0d after EN, not %0d", lna_edge, SYNC_EDGES + dut.LNA_COUNT));
    if (clamp_edge != SYNC_EDGES + dut.CLAMP_COUNT)
      fail($sformatf("CLAMP fell at clock %0d after EN, not %0d", clamp_edge, SYNC_EDGES + dut.CLAMP_COUNT));
    if (ready_edge != SYNC_EDGES + dut.READY_COUNT)
      fail($sformatf("READY rose at clock %0d after EN, not %0d", ready_edge, SYNC_EDGES + dut.READY_COUNT));
    if (!(bias_edge < lna_edge && lna_edge < clamp_edge && clamp_edge < ready_edge))
      fail($sformatf("wake-up order BIAS_EN %0d, LNA_EN %0d, CLAMP %0d, READY %0d", bias_edge, lna_edge, clamp_edge,
                     ready_edge));
    if (!(bias_en === 1'b1 && lna_en === 1'b1 && clamp === 1'b0 && sequencer_ready === 1'b1))
      fail({"not in the awake state at the end: ", levels()});
    if (ready_time >= 0.0 && (clamp_time < 0.0 || ready_time <= clamp_time))
      fail($sformatf("model ready rose at %0.1f ns, CLAMP fell at %0.1f ns", ready_time, clamp_time));

    // Final values and settling
    if (ready_time < 0.0) return;
    if (count >= SAMPLES) begin
      fail("sample buffer too short for the run");
      return;
    end
    for (int output_index = 0; output_index < 4; output_index++) begin
      final_value[output_index] = 0.0;
      mean_count = 0;
      for (int index = 0; index < count; index++)
        if (sample_time[index] >= sample_time[count-1] - FINAL_WINDOW) begin
          final_value[output_index] += trace[output_index][index];
          mean_count++;
        end
      final_value[output_index] /= mean_count;
    end
    for (int index = 0; index < count; index++)
      for (int output_index = 0; output_index < 4; output_index++) begin
        if (trace[output_index][index] != trace[output_index][index]) begin
          fail($sformatf("output %0d is not a number at %0.1f ns", output_index, sample_time[index]));
          return;
        end
        if (trace[output_index][index] - final_value[output_index] > BAND ||
            final_value[output_index] - trace[output_index][index] > BAND) begin
          last_outside = index;
        end
      end
    if (last_outside < 0)
      $display("READY %0.1f ns after EN, outputs within %0.0f mV of their final values throughout",
               ready_time - rise_time, BAND * 1e3);
    else if (sample_time[last_outside] >= ready_time)
      fail($sformatf("READY at %0.1f ns after EN, outputs settled within %0.0f mV only at %0.1f ns",
                     ready_time - rise_time, BAND * 1e3, sample_time[last_outside] + 1.0 - rise_time));
    else
      $display("READY %0.1f ns after the outputs settled", ready_time - sample_time[last_outside] - 1.0);
  endtask

  // EN GLITCHES
  task automatic glitches();
    real widths[6] = '{1.0, 5.0, 19.0, 21.0, 30.0, 39.0};
    real phases[3] = '{2.0, 9.0, 17.0};
    reset_sequencer();
    foreach (widths[w])
      foreach (phases[p]) begin
        after_edge(phases[p]);
        expect_reset = 1'b1;
        en = 1'b1;
        #(widths[w]);
        en = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        check_reset($sformatf("after an EN glitch of %0.1f ns", widths[w]));
        expect_reset = 1'b0;
      end
  endtask

  // EN FALLING MID-SEQUENCE
  task automatic early_fall(input int fall_edge);
    reset_sequencer();
    after_edge(7.0);
    en = 1'b1;
    while (edges < fall_edge) begin
      @(posedge clk);
      #1;
    end
    #2;
    en = 1'b0;
    #0.001;
    check_reset($sformatf("EN fell at clock %0d", fall_edge));
    expect_reset = 1'b1;
    repeat (6) @(posedge clk);
    expect_reset = 1'b0;
  endtask

  // PARTIAL RESET
  // A runt EN pulse can clear the synchroniser and the enables and miss the
  // count's reset pins. The state is set by hierarchical assignment in both
  // copies, just after a clock edge with EN high and the count at its top.
  task automatic partial_reset();
    int bias_edge = -1, lna_edge = -1, clamp_edge = -1, ready_edge = -1;
    int changes = 0;
    int clock_edges = 0;
    int last_edge = SYNC_EDGES + dut.READY_COUNT + 10;
    real sync_time = -1.0, ready_time = -1.0;
    logic [3:0] previous;
    logic previous_sync;

    reset_sequencer();
    after_edge(7.0);
    en = 1'b1;
    repeat (SYNC_EDGES + 70) @(posedge clk);
    if (dut.count !== '1 || model.sequencer.count !== '1) begin
      fail($sformatf("count at %0d and %0d before the partial reset, not at its top", dut.count,
                     model.sequencer.count));
      return;
    end

    #5;
    dut.en_meta = 1'b0;
    dut.en_sync = 1'b0;
    dut.BIAS_EN = 1'b0;
    dut.LNA_EN = 1'b0;
    dut.CLAMP = 1'b1;
    dut.READY = 1'b0;
    model.sequencer.en_meta = 1'b0;
    model.sequencer.en_sync = 1'b0;
    model.sequencer.BIAS_EN = 1'b0;
    model.sequencer.LNA_EN = 1'b0;
    model.sequencer.CLAMP = 1'b1;
    model.sequencer.READY = 1'b0;
    #0.5;
    previous = {bias_en, lna_en, clamp, sequencer_ready};
    previous_sync = dut.en_sync;

    while (clock_edges <= last_edge) begin
      @(posedge clk);
      clock_edges++;
      #1;
      if (ready !== sequencer_ready) fail($sformatf("model ready=%b but sequencer READY=%b", ready, sequencer_ready));
      if (dut.en_sync !== previous_sync) begin
        if (dut.en_sync === 1'b1 && sync_time < 0.0) begin
          sync_time = $realtime;
        end
        previous_sync = dut.en_sync;
      end
      if ({bias_en, lna_en, clamp, sequencer_ready} !== previous) begin
        changes++;
        if (bias_en !== previous[3]) bias_edge = clock_edges;
        if (lna_en !== previous[2]) lna_edge = clock_edges;
        if (clamp !== previous[1]) clamp_edge = clock_edges;
        if (sequencer_ready !== previous[0] && ready_edge < 0) begin
          ready_edge = clock_edges;
          ready_time = $realtime;
        end
        previous = {bias_en, lna_en, clamp, sequencer_ready};
      end
    end

    if (changes != 4) fail($sformatf("%0d output changes after a partial reset, not 4", changes));
    if (bias_edge != SYNC_EDGES)
      fail($sformatf("BIAS_EN rose at clock %0d after a partial reset, not %0d", bias_edge, SYNC_EDGES));
    if (lna_edge != SYNC_EDGES + dut.LNA_COUNT)
      fail($sformatf("LNA_EN rose at clock %0d after a partial reset, not %0d", lna_edge,
                     SYNC_EDGES + dut.LNA_COUNT));
    if (clamp_edge != SYNC_EDGES + dut.CLAMP_COUNT)
      fail($sformatf("CLAMP fell at clock %0d after a partial reset, not %0d", clamp_edge,
                     SYNC_EDGES + dut.CLAMP_COUNT));
    if (ready_edge != SYNC_EDGES + dut.READY_COUNT)
      fail($sformatf("READY rose at clock %0d after a partial reset, not %0d", ready_edge,
                     SYNC_EDGES + dut.READY_COUNT));
    if (sync_time < 0.0 || ready_time < 0.0)
      fail("the synchroniser or READY never set after a partial reset");
    else if (ready_time - sync_time < dut.READY_COUNT * PERIOD)
      fail($sformatf("READY rose %0.1f ns after the synchroniser set again, under %0d clock periods",
                     ready_time - sync_time, dut.READY_COUNT));
    if (!(bias_en === 1'b1 && lna_en === 1'b1 && clamp === 1'b0 && sequencer_ready === 1'b1))
      fail({"not in the awake state after a partial reset: ", levels()});
  endtask

  // STOPPED CLOCK
  task automatic stopped_clock();
    reset_sequencer();
    clock_running = 1'b0;
    #(3 * PERIOD);
    expect_reset = 1'b1;
    en = 1'b1;
    #(100 * PERIOD);
    check_reset("EN high with the clock stopped");
    en = 1'b0;
    #(PERIOD);
    expect_reset = 1'b0;
    clock_running = 1'b1;
  endtask

  // Starts EN high and pulls it low, because a reset from time zero is never seen.
  initial begin
    #(3 * PERIOD);
    en = 1'b0;
    #1;
    check_reset("first reset");

    wake_up();
    partial_reset();
    glitches();
    early_fall(1);
    early_fall(2);
    early_fall(SYNC_EDGES);
    early_fall(SYNC_EDGES + dut.LNA_COUNT);
    early_fall(SYNC_EDGES + dut.CLAMP_COUNT + 1);
    early_fall(SYNC_EDGES + dut.READY_COUNT + 1);
    early_fall(SYNC_EDGES + 70);
    stopped_clock();
    wake_up();

    $display("sequencer_tb: %0d failures", failures);
    $finish;
  end

endmodule
