// Real-number model of the Subvane receiver, with every figure read from block runs at one corner.
`timescale 1ns / 1ps

module subvane_rx #(
    parameter real STEP = 1.0    // ns
) (
    input  real  rf_i, rf_q,
    input  logic clk, en,
    output real  out_ip, out_in, out_qp, out_qn,
    output logic ready
);

  logic bias_en, lna_en, clamp;

  sequencer sequencer (
      .CLK(clk), .EN(en), .BIAS_EN(bias_en), .LNA_EN(lna_en), .CLAMP(clamp), .READY(ready)
  );

  // PARAMETER FILES

  string names[$];
  real   values[$];

  task automatic read_parameters(input string option);
    string path, line, name;
    real value;
    int stream;
    if (!$value$plusargs({option, "=%s"}, path)) $fatal(1, "no +%s=FILE given", option);
    stream = $fopen(path, "r");
    if (stream == 0) $fatal(1, "can't read %s", path);
    while ($fgets(line, stream)) begin
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "%s: not a name and a number: %s", path, line);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(stream);
  endtask

  function automatic real parameter_value(input string name);
    foreach (names[index]) if (names[index] == name) return values[index];
    $fatal(1, "no parameter %s in the parameter files", name);
    return 0.0;
  endfunction

  real transimpedance;      // ohm, differential output over the difference of the two mixer node currents
  real pole;                // Hz
  real offset_i, offset_q;  // V, differential
  real common_mode;         // V
  real clamp_level;         // V
  real settle_time;         // s after CLAMP falls
  real settle_excursion;    // V, common to the four outputs
  real settle_band;         // V
  real lna_gm;              // A per V of available source voltage
  real lna_cubic;           // 1/V^2 of available source voltage
  real mixer_factor;        // differential baseband current per RF current, less the harmonic shunt
  real tia_cubic;           // 1/V^2 of differential output, with the running mixer's shunt
  bit  rf_path;

  real decay, settle_tau;

  initial begin
    read_parameters("baseband");
    transimpedance   = parameter_value("transimpedance");
    pole             = parameter_value("pole");
    offset_i         = parameter_value("offset_i");
    offset_q         = parameter_value("offset_q");
    common_mode      = parameter_value("common_mode");
    clamp_level      = parameter_value("clamp_level");
    settle_time      = parameter_value("settle_time");
    settle_excursion = parameter_value("settle_excursion");
    settle_band      = parameter_value("settle_band");

    rf_path = $test$plusargs("rf=");
    if (rf_path) begin
      read_parameters("rf");
      lna_gm       = parameter_value("lna_gm");
      lna_cubic    = parameter_value("lna_cubic");
      mixer_factor = parameter_value("mixer_factor");
      tia_cubic    = parameter_value("tia_cubic");
    end else begin
      tia_cubic    = 0.0;
    end

    decay = $exp(-2.0 * 3.141592653589793 * pole * STEP * 1e-9);

    // An excursion inside the band, or no settling time, leaves the outputs
    // at their operating values as soon as the clamp lets go.
    if (settle_time > 0.0 && $abs(settle_excursion) > settle_band)
      settle_tau = settle_time / $ln($abs(settle_excursion) / settle_band);
    else
      settle_tau = 0.0;
  end

  always @(rf_i or rf_q)
    if (!rf_path && (rf_i != 0.0 || rf_q != 0.0))
      $fatal(1, "RF input at %.3f ns without +rf parameters", $realtime);

  // SIGNAL PATH

  real magnitude_squared, lna_i, lna_q;
  real baseband_i, baseband_q;
  real tia_i = 0.0, tia_q = 0.0;
  real out_i, out_q;
  real clamp_fall = 0.0, since, excursion;

  always @(negedge clamp) clamp_fall = $realtime;

  always #(STEP) begin
    // LNA, envelope of a memoryless cubic
    magnitude_squared = rf_i * rf_i + rf_q * rf_q;
    if (rf_path && lna_en) begin
      lna_i = lna_gm * rf_i * (1.0 - 0.75 * lna_cubic * magnitude_squared);
      lna_q = lna_gm * rf_q * (1.0 - 0.75 * lna_cubic * magnitude_squared);
    end else begin
      lna_i = 0.0;
      lna_q = 0.0;
    end

    // Mixer, first harmonic. The Q gates lag I by a quarter LO period.
    baseband_i = mixer_factor * lna_i;
    baseband_q = -mixer_factor * lna_q;

    // TIA, one pole held exact for a step, then the output cubic
    if (clamp) begin
      tia_i = 0.0;
      tia_q = 0.0;
    end else begin
      tia_i = decay * tia_i + (1.0 - decay) * transimpedance * baseband_i;
      tia_q = decay * tia_q + (1.0 - decay) * transimpedance * baseband_q;
    end
    out_i = offset_i + tia_i - tia_cubic * tia_i * tia_i * tia_i;
    out_q = offset_q + tia_q - tia_cubic * tia_q * tia_q * tia_q;

    // Outputs, clamped or moving to their operating values
    if (clamp) begin
      out_ip  = clamp_level;
      out_in  = clamp_level;
      out_qp  = clamp_level;
      out_qn  = clamp_level;
    end else begin
      since = ($realtime - clamp_fall) * 1e-9;
      excursion = settle_tau > 0.0 ? settle_excursion * $exp(-since / settle_tau) : 0.0;
      out_ip = common_mode + excursion + out_i / 2.0;
      out_in = common_mode + excursion - out_i / 2.0;
      out_qp = common_mode + excursion + out_q / 2.0;
      out_qn = common_mode + excursion - out_q / 2.0;
    end
  end

endmodule
