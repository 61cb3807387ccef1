// Drives the receiver model through a wake-up and records its outputs under up to two RF tones.
`timescale 1ns / 1ps

module model_tb;

  real  rf_i = 0.0, rf_q = 0.0;
  logic clk = 1'b0, en = 1'b1;
  real  out_ip, out_in, out_qp, out_qn;
  logic ready;

  subvane_rx receiver (.*);

  always #10 clk = !clk;  // 50 MHz

  // TONES
  // Each tone is an offset above the LO (Hz) with an amplitude in volts of
  // available source voltage, given as +tone1=F,A and +tone2=F,A.

  real frequencies[2] = '{0.0, 0.0};
  real amplitudes[2] = '{0.0, 0.0};

  initial begin
    string text;
    for (int index = 0; index < 2; index++)
      if ($value$plusargs($sformatf("tone%0d=%%s", index + 1), text))
        if ($sscanf(text, "%f,%f", frequencies[index], amplitudes[index]) != 2)
          $fatal(1, "+tone%0d=%s is not a frequency and an amplitude", index + 1, text);
  end

  // The inputs move between the model's steps, so that it never samples
  // them on the edge of a change.
  initial begin
    real seconds, phase;
    #0.25;
    forever begin
      seconds = $realtime * 1e-9;
      rf_i = 0.0;
      rf_q = 0.0;
      for (int index = 0; index < 2; index++) begin
        phase = 2.0 * 3.141592653589793 * frequencies[index] * seconds;
        rf_i += amplitudes[index] * $cos(phase);
        rf_q += amplitudes[index] * $sin(phase);
      end
      #0.5;
    end
  end

  // WAKE-UP AND RECORD
  // EN falls once to reset the sequencer, as in the transistor decks. The
  // record starts 'from' ns after EN rises.

  initial begin
    string path;
    real from, span, stop;
    int stream;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE given");
    if (!$value$plusargs("from=%f", from)) $fatal(1, "no +from=NS given");
    if (!$value$plusargs("span=%f", span)) $fatal(1, "no +span=NS given");
    stream = $fopen(path, "w");
    if (stream == 0) $fatal(1, "can't write %s", path);

    #20 en = 1'b0;
    #80 en = 1'b1;
    #(from + 0.5);

    $fwrite(stream, "time clamp ready out_ip out_in out_qp out_qn\n");
    stop = $realtime + span;
    while ($realtime <= stop) begin
      $fwrite(stream, "%.4e %0d %0d %.9e %.9e %.9e %.9e\n",
              $realtime * 1e-9, receiver.clamp, ready, out_ip, out_in, out_qp, out_qn);
      #1;
    end
    $fclose(stream);
    if (!ready) $fatal(1, "READY is low at the end of the record");
    $finish;
  end

endmodule
