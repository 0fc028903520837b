// Real-number model of the doubler's I and Q phase, amplitude and f term against trim codes and input drive.
`timescale 1ns / 1ps

module quad_doubler_model #(
  parameter string PARAMETERS = "model_parameters.txt"  // overridden by +model_parameters=FILE
) (
  input  logic [4:0] code,
  input  logic [4:0] knob_ilo, knob_iup,     // offset knobs of the I multiplier's lower and upper port
  input  logic [4:0] knob_qlo, knob_qup,
  input  real        drive_mvp,              // differential, at INP and INN
  output real        phase_i_deg,            // against a reference common to I and Q
  output real        phase_q_deg,
  output real        amplitude_i_mvp,
  output real        amplitude_q_mvp,
  output real        phase_error_deg,
  output real        sideband_rejection_db,
  output real        f_i_re, f_i_im,         // f term of each output, as a fraction of its 2f term
  output real        f_q_re, f_q_im,
  output real        feedthrough_i_dbc,
  output real        feedthrough_q_dbc
);

  localparam real PI = 3.14159265358979;
  localparam int  PHASE_COUNT = 17;
  localparam int  KNOB_COUNT = 4 + 4 * 8;
  localparam int  COUNT = PHASE_COUNT + KNOB_COUNT;
  localparam int  ILO = 0, IUP = 1, QLO = 2, QUP = 3;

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

  // PARAMETERS OF THE OFFSET KNOBS
  real f0_i_re, f0_i_im, f0_q_re, f0_q_im;  // f terms with every knob at 16
  real axis_re [0:3], axis_im [0:3];        // f vector moved per mV of offset
  real zero_mv [0:3];                       // offset at code 0
  real bit_mv [0:3][0:4];                   // offset added by each bit alone
  bit  knobs_modelled = 0;                  // set once +knob_parameters=FILE is read

  string names [0:COUNT-1];
  string knob_names [0:3] = '{"ilo", "iup", "qlo", "qup"};
  string phase_names [0:PHASE_COUNT-1] = '{
    "filter_gain", "core_phase_deg", "core_phase_square", "core_gain_i", "core_gain_q",
    "core_knee_i", "core_knee_q", "shifter_phase_deg", "shifter_gain_i", "shifter_gain_q",
    "shifter_knee_i", "shifter_knee_q", "bit0_deg", "bit1_deg", "bit2_deg", "bit3_deg", "bit4_deg"
  };

  // PARAMETER FILES
  // Every phase name must be given exactly once, so a bench that stops printing a figure stops
  // the model. The knob file is optional, but once given it must hold every knob name.
  real values [0:COUNT-1];
  bit  given [0:COUNT-1];
  string path, name;
  real value;
  int file, found, index;

  task automatic read_parameters(input string path);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", name, value);
      if (found == 2) begin
        index = COUNT;
        foreach (names[entry]) if (names[entry] == name) index = entry;
        if (index == COUNT) $fatal(1, "model: unknown parameter %s in %s", name, path);
        if (given[index]) $fatal(1, "model: %s given twice", name);
        given[index] = 1;
        values[index] = value;
      end else if (found != -1) begin
        $fatal(1, "model: unreadable line in %s", path);
      end
    end
    $fclose(file);
  endtask

  initial begin
    foreach (phase_names[entry]) names[entry] = phase_names[entry];
    names[PHASE_COUNT] = "f0_i_re";
    names[PHASE_COUNT + 1] = "f0_i_im";
    names[PHASE_COUNT + 2] = "f0_q_re";
    names[PHASE_COUNT + 3] = "f0_q_im";
    foreach (knob_names[knob]) begin
      index = PHASE_COUNT + 4 + 8 * knob;
      names[index] = {knob_names[knob], "_axis_re"};
      names[index + 1] = {knob_names[knob], "_axis_im"};
      names[index + 2] = {knob_names[knob], "_zero_mv"};
      for (int bit_number = 0; bit_number < 5; bit_number++)
        names[index + 3 + bit_number] = $sformatf("%s_bit%0d_mv", knob_names[knob], bit_number);
    end

    if (!$value$plusargs("model_parameters=%s", path)) path = PARAMETERS;
    read_parameters(path);
    for (int entry = 0; entry < PHASE_COUNT; entry++)
      if (!given[entry]) $fatal(1, "model: %s missing from %s", names[entry], path);
    if ($value$plusargs("knob_parameters=%s", path)) begin
      read_parameters(path);
      for (int entry = PHASE_COUNT; entry < COUNT; entry++)
        if (!given[entry]) $fatal(1, "model: %s missing from %s", names[entry], path);
      knobs_modelled = 1;
    end else begin
      for (int entry = PHASE_COUNT; entry < COUNT; entry++)
        if (given[entry]) $fatal(1, "model: %s given without +knob_parameters", names[entry]);
    end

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

    f0_i_re = values[PHASE_COUNT];
    f0_i_im = values[PHASE_COUNT + 1];
    f0_q_re = values[PHASE_COUNT + 2];
    f0_q_im = values[PHASE_COUNT + 3];
    for (int knob = 0; knob < 4; knob++) begin
      index = PHASE_COUNT + 4 + 8 * knob;
      axis_re[knob] = values[index];
      axis_im[knob] = values[index + 1];
      zero_mv[knob] = values[index + 2];
      for (int bit_number = 0; bit_number < 5; bit_number++) bit_mv[knob][bit_number] = values[index + 3 + bit_number];
    end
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

  // FEEDTHROUGH
  // A knob's offset is its code-0 offset plus the weights of its set bits. The f vector of each
  // output moves along the knob's axis by the knob's offset over its offset at code 16, where
  // the untrimmed f vector was taken. Without knob parameters every f figure is NaN.
  real        offset_mv [0:3], shift_mv [0:3];
  logic [4:0] setting [0:3];
  real        not_a_number;

  initial not_a_number = $sqrt(-1.0);

  always @* begin
    setting[ILO] = knob_ilo;
    setting[IUP] = knob_iup;
    setting[QLO] = knob_qlo;
    setting[QUP] = knob_qup;
    for (int knob = 0; knob < 4; knob++) begin
      offset_mv[knob] = zero_mv[knob];
      for (int bit_number = 0; bit_number < 5; bit_number++)
        if (setting[knob][bit_number]) offset_mv[knob] += bit_mv[knob][bit_number];
      shift_mv[knob] = offset_mv[knob] - (zero_mv[knob] + bit_mv[knob][4]);
    end

    f_i_re = f0_i_re + axis_re[ILO] * shift_mv[ILO] + axis_re[IUP] * shift_mv[IUP];
    f_i_im = f0_i_im + axis_im[ILO] * shift_mv[ILO] + axis_im[IUP] * shift_mv[IUP];
    f_q_re = f0_q_re + axis_re[QLO] * shift_mv[QLO] + axis_re[QUP] * shift_mv[QUP];
    f_q_im = f0_q_im + axis_im[QLO] * shift_mv[QLO] + axis_im[QUP] * shift_mv[QUP];
    feedthrough_i_dbc = 20.0 * $log10($sqrt(f_i_re * f_i_re + f_i_im * f_i_im));
    feedthrough_q_dbc = 20.0 * $log10($sqrt(f_q_re * f_q_re + f_q_im * f_q_im));

    if (!knobs_modelled) begin
      f_i_re = not_a_number;
      f_i_im = not_a_number;
      f_q_re = not_a_number;
      f_q_im = not_a_number;
      feedthrough_i_dbc = not_a_number;
      feedthrough_q_dbc = not_a_number;
    end
  end

endmodule
