// Real-number model of the doubler's I and Q phase and amplitude against trim code and input drive.
`timescale 1ns / 1ps

module quad_doubler_model #(
  parameter string PARAMETERS = "model_parameters.txt"  // overridden by +model_parameters=FILE
) (
  input  logic [4:0] code,
  input  real        drive_mvp,              // differential, at INP and INN
  output real        phase_i_deg,            // against a reference common to I and Q
  output real        phase_q_deg,
  output real        amplitude_i_mvp,
  output real        amplitude_q_mvp,
  output real        phase_error_deg,
  output real        sideband_rejection_db
);

  localparam real PI = 3.14159265358979;
  localparam int  COUNT = 17;

  // PARAMETERS, FITTED FROM THE BLOCK BENCHES
  real filter_gain;              // V0 and V90 over the drive
  real core_phase_deg;           // core phase error at zero drive
  real core_phase_square;        // deg per mVp^2 of core drive
  real core_gain_i, core_gain_q; // 2f product per mVp^2 of core drive, small signal
  real core_knee_i, core_knee_q; // 1 / mVp^2, compression of the products
  real shifter_phase_deg;        // phase shifter at code 16
  real shifter_gain_i, shifter_gain_q;
  real shifter_knee_i, shifter_knee_q;  // 1 / mVp^2 of product
  real bit_deg [0:4];            // phase turned by each DAC bit alone

  string names [0:COUNT-1] = '{
    "filter_gain", "core_phase_deg", "core_phase_square", "core_gain_i", "core_gain_q",
    "core_knee_i", "core_knee_q", "shifter_phase_deg", "shifter_gain_i", "shifter_gain_q",
    "shifter_knee_i", "shifter_knee_q", "bit0_deg", "bit1_deg", "bit2_deg", "bit3_deg", "bit4_deg"
  };

  // PARAMETER FILE
  // Every name must be given exactly once, so a bench that stops printing a figure stops the model.
  real values [0:COUNT-1];
  bit  given [0:COUNT-1];
  string path, name;
  real value;
  int file, found, index;

  initial begin
    if (!$value$plusargs("model_parameters=%s", path)) path = PARAMETERS;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", name, value);
      if (found == 2) begin
        index = COUNT;
        foreach (names[entry]) if (names[entry] == name) index = entry;
        if (index == COUNT) $fatal(1, "model: unknown parameter %s in %s", name, path);
        if (given[index]) $fatal(1, "model: %s given twice in %s", name, path);
        given[index] = 1;
        values[index] = value;
      end else if (found != -1) begin
        $fatal(1, "model: unreadable line in %s", path);
      end
    end
    $fclose(file);
    foreach (names[entry])
      if (!given[entry]) $fatal(1, "model: %s missing from %s", names[entry], path);

    filter_gain = values[0];
    core_phase_deg = values[1];
    core_phase_square = values[2];
    core_gain_i = values[3];
    core_gain_q = values[4];
    core_knee_i = values[5];
    core_knee_q = values[6];
    shifter_phase_deg = values[7];
    shifter_gain_i = values[8];
    shifter_gain_q = values[9];
    shifter_knee_i = values[10];
    shifter_knee_q = values[11];
    for (int bit_number = 0; bit_number < 5; bit_number++) bit_deg[bit_number] = values[12 + bit_number];
  end

  // EQUATIONS
  // The core drive u is the filter output. The products go as u^2 and compress as
  // 1/(1 + k u^2), the phase shifter amplifies them with a compression of its own and turns
  // the I/Q angle by its bit weights, taken from code 16, where the trim is zero.
  real u, product_i, product_q, theta, ratio;
  int  bit_index;

  always @* begin
    u = filter_gain * drive_mvp;
    product_i = core_gain_i * u * u / (1.0 + core_knee_i * u * u);
    product_q = core_gain_q * u * u / (1.0 + core_knee_q * u * u);
    amplitude_i_mvp = shifter_gain_i * product_i / (1.0 + shifter_knee_i * product_i * product_i);
    amplitude_q_mvp = shifter_gain_q * product_q / (1.0 + shifter_knee_q * product_q * product_q);

    theta = core_phase_deg + core_phase_square * u * u + shifter_phase_deg;
    for (bit_index = 0; bit_index < 5; bit_index++)
      theta += bit_deg[bit_index] * (real'(code[bit_index]) - (bit_index == 4 ? 1.0 : 0.0));
    phase_error_deg = theta;
    phase_i_deg = 90.0 + theta / 2.0;
    phase_q_deg = -theta / 2.0;

    ratio = amplitude_i_mvp / amplitude_q_mvp;
    sideband_rejection_db = 10.0 * $log10(
        (1.0 + 2.0 * ratio * $cos(theta * PI / 180.0) + ratio * ratio) /
        (1.0 - 2.0 * ratio * $cos(theta * PI / 180.0) + ratio * ratio));
  end

endmodule
