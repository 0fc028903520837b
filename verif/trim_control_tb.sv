`timescale 1ns / 1ps

module trim_control_tb;

  import trim_tester::*;

  // The parameter files given by +model_parameters and +knob_parameters are test inputs of this
  // bench, not the doubler's figures.
  localparam int  READINGS = 9 * 32;

  logic        rst_n;
  logic        clk = 0, load = 0, sweep = 0, valid = 0;
  logic [4:0]  code_in = 0, ilo_in = 0, iup_in = 0, qlo_in = 0, qup_in = 0;
  logic [4:0]  code, ilo, iup, qlo, qup;
  logic [15:0] reading = 0;
  logic [1:0]  measure;
  logic        busy, request;

  always #10 clk = ~clk;

  trim_control dut (.*);

  // PLANT AND REFERENCE
  // The reference copy is stepped through every phase code by the bench to get the expected
  // sideband readings.
  real        drive_mvp = 200.0;
  real        phase_error, amplitude_i, amplitude_q;
  real        f_i_re, f_i_im, f_q_re, f_q_im, feedthrough_i, feedthrough_q;
  real        reference_phase_error, reference_amplitude_i, reference_amplitude_q;
  logic [4:0] reference_code = 0;

  quad_doubler_model plant (
    .code(code), .knob_ilo(ilo), .knob_iup(iup), .knob_qlo(qlo), .knob_qup(qup),
    .drive_mvp(drive_mvp), .phase_i_deg(), .phase_q_deg(),
    .amplitude_i_mvp(amplitude_i), .amplitude_q_mvp(amplitude_q),
    .phase_error_deg(phase_error), .sideband_rejection_db(),
    .f_i_re(f_i_re), .f_i_im(f_i_im), .f_q_re(f_q_re), .f_q_im(f_q_im),
    .feedthrough_i_dbc(feedthrough_i), .feedthrough_q_dbc(feedthrough_q)
  );

  quad_doubler_model reference (
    .code(reference_code), .knob_ilo(5'd16), .knob_iup(5'd16), .knob_qlo(5'd16), .knob_qup(5'd16),
    .drive_mvp(drive_mvp), .phase_i_deg(), .phase_q_deg(),
    .amplitude_i_mvp(reference_amplitude_i), .amplitude_q_mvp(reference_amplitude_q),
    .phase_error_deg(reference_phase_error), .sideband_rejection_db(),
    .f_i_re(), .f_i_im(), .f_q_re(), .f_q_im(), .feedthrough_i_dbc(), .feedthrough_q_dbc()
  );

  // READING NOISE
  // Each f reading gets a complex floor (0.0005 of 2f a component, about -63 dBc in all) and
  // 0.05 dB of gain noise, from one fixed seed. The sideband readings stay exact, because
  // the phase checks compare them with the reference copy.
  localparam real FLOOR = 0.0005;
  localparam real GAIN_DB = 0.05;
  int noise_seed = 2718;  // or +noise_seed=N

  initial void'($value$plusargs("noise_seed=%d", noise_seed));

  function automatic real normal();
    return real'($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
  endfunction

  function automatic logic [15:0] f_rejection(input real real_part, input real imaginary_part);
    real noisy_re, noisy_im;
    noisy_re = real_part + FLOOR * normal();
    noisy_im = imaginary_part + FLOOR * normal();
    return in_steps(-10.0 * $log10(noisy_re * noisy_re + noisy_im * noisy_im) + GAIN_DB * normal());
  endfunction

  // CHECKS
  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s", $time, what);
    end
  endtask

  // TESTER
  int          latency, hold;      // clocks from request to valid, and valid kept after request falls
  int          served;             // readings given in the current sweep
  logic [4:0]  served_code [0:READINGS-1];
  logic [3:0][4:0] served_knobs [0:READINGS-1];  // ILO at index 0
  logic [1:0]  served_measure [0:READINGS-1];
  logic [15:0] served_reading [0:READINGS-1];
  logic [15:0] answer;

  always begin : tester
    @(posedge clk);
    if (request) begin
      repeat (latency) @(posedge clk);
      case (measure)
        REJECTION_I: answer = f_rejection(f_i_re, f_i_im);
        REJECTION_Q: answer = f_rejection(f_q_re, f_q_im);
        default:     answer = quantise(phase_error, amplitude_i, amplitude_q);
      endcase
      if (served < READINGS) begin
        served_code[served] = code;
        served_knobs[served] = {qup, qlo, iup, ilo};
        served_measure[served] = measure;
        served_reading[served] = answer;
      end
      reading <= answer;
      valid <= 1;
      served++;
      do @(posedge clk); while (request);
      repeat (hold) @(posedge clk);
      valid <= 0;
    end
  end

  always @(negedge rst_n) begin
    disable tester;
    valid <= 0;
  end

  // HANDSHAKE MONITOR
  bit          monitor = 0;
  logic        request_last = 0, valid_last = 0, busy_last = 0;
  logic [24:0] setting, setting_last = 0;
  logic [1:0]  measure_last = 0;

  assign setting = {code, ilo, iup, qlo, qup};

  always @(posedge clk) begin
    if (monitor && rst_n) begin
      check(!(request && !request_last && valid_last), "request raised while valid was high");
      check(!(!request && request_last && !valid_last), "request dropped before valid");
      check(!(setting != setting_last && busy_last && (request_last || valid_last)), "code changed during a reading");
      check(!(measure != measure_last && busy_last && (request_last || valid_last)), "measure changed during a reading");
      check(!(request && !busy), "request while not busy");
    end
    request_last <= request;
    valid_last <= valid;
    busy_last <= busy;
    setting_last <= setting;
    measure_last <= measure;
  end

  // SWEEP
  // Variant 1 holds a stale all-ones reading on valid as the sweep starts, variant 2 raises
  // load with sweep, variant 3 holds sweep and load high for a while in the middle of the sweep.
  real worst_trimmed = -400.0;

  task automatic run_sweep(input real offset, input int variant);
    logic [15:0] expected [0:31];
    logic [3:0][4:0] held;
    int best, ties, clocks, first, knob, kept;

    plant.core_phase_deg = offset;
    reference.core_phase_deg = offset;
    best = 0;
    for (int value = 0; value < 32; value++) begin
      reference_code = value[4:0];
      #1 expected[value] = quantise(reference_phase_error, reference_amplitude_i, reference_amplitude_q);
      if (expected[value] > expected[best]) best = value;
    end
    ties = 0;
    foreach (expected[value]) if (expected[value] == expected[best]) ties++;

    // start
    served = 0;
    @(posedge clk);
    sweep <= 1;
    if (variant == 1) begin
      valid <= 1;
      reading <= 16'hFFFF;
    end
    if (variant == 2) begin
      load <= 1;
      code_in <= 5'd9;
      ilo_in <= 5'd3;
      qup_in <= 5'd27;
    end
    @(posedge clk);
    sweep <= 0;
    load <= 0;
    @(posedge clk);
    check(busy === 1, "busy after sweep");
    if (variant == 1) begin
      repeat (3) @(posedge clk);
      valid <= 0;
    end

    // wait for the end
    clocks = 0;
    while (busy === 1 && clocks < 20000) begin
      if (variant == 3) begin
        sweep <= clocks >= 40 && clocks < 80 || clocks >= 1500 && clocks < 1540;
        load <= clocks >= 40 && clocks < 80 || clocks >= 1500 && clocks < 1540;
        code_in <= 5'd3;
        iup_in <= 5'd30;
      end
      @(posedge clk);
      clocks++;
    end
    sweep <= 0;
    load <= 0;
    check(busy === 0, "sweep did not finish");
    check(served == READINGS, $sformatf("%0d readings taken", served));

    // knob passes: I lower, I upper, twice, then Q the same
    held = {4{5'd16}};
    for (int stage = 0; stage < 8 && served == READINGS; stage++) begin
      knob = 2 * (stage / 4) + stage % 2;
      first = 32 * stage;
      kept = 0;
      for (int index = 0; index < 32; index++) begin
        check(served_measure[first + index] === (stage < 4 ? REJECTION_I : REJECTION_Q),
              $sformatf("reading %0d asked for measure %0d", first + index, served_measure[first + index]));
        check(served_code[first + index] === 5'd16,
              $sformatf("reading %0d taken at phase code %0d", first + index, served_code[first + index]));
        for (int other = 0; other < 4; other++)
          check(served_knobs[first + index][other] === (other == knob ? index[4:0] : held[other]),
                $sformatf("reading %0d taken with knob %0d at %0d", first + index, other,
                          served_knobs[first + index][other]));
        if (served_reading[first + index] > served_reading[first + kept]) kept = index;
      end
      held[knob] = kept[4:0];
    end
    check({qup, qlo, iup, ilo} === held,
          $sformatf("kept knobs %0d %0d %0d %0d, expected %0d %0d %0d %0d", ilo, iup, qlo, qup,
                    held[0], held[1], held[2], held[3]));
    check(feedthrough_i <= -40.0 && feedthrough_q <= -40.0,
          $sformatf("f term after trim %.1f dBc (I), %.1f dBc (Q)", feedthrough_i, feedthrough_q));
    if (feedthrough_i > worst_trimmed) worst_trimmed = feedthrough_i;
    if (feedthrough_q > worst_trimmed) worst_trimmed = feedthrough_q;

    // phase sweep
    check(code === best[4:0], $sformatf("kept code %0d, expected %0d", code, best));
    for (int index = 0; index < 32 && served == READINGS; index++) begin
      check(served_code[256 + index] === index[4:0],
            $sformatf("phase reading %0d taken at code %0d", index, served_code[256 + index]));
      check(served_knobs[256 + index] === held, $sformatf("phase reading %0d taken with other knobs", index));
      check(served_measure[256 + index] === SIDEBAND, $sformatf("phase reading %0d asked for another measure", index));
      check(served_reading[256 + index] === expected[index], $sformatf("plant and reference differ at code %0d", index));
    end
    repeat (4) @(posedge clk);
    check(code === best[4:0] && busy === 0 && request === 0 && measure === SIDEBAND, "outputs after the sweep");

    $display({"offset %5.2f deg, latency %0d, hold %0d, variant %0d: kept %0d, expected %0d, reading %0d, ties %0d; ",
              "knobs %0d %0d %0d %0d, f term %.1f dBc (I), %.1f dBc (Q)"},
             offset, latency, hold, variant, code, best, expected[best], ties, ilo, iup, qlo, qup,
             feedthrough_i, feedthrough_q);
  endtask

  task automatic load_codes(input logic [4:0] value, input logic [3:0][4:0] knobs);
    @(posedge clk);
    load <= 1;
    code_in <= value;
    {qup_in, qlo_in, iup_in, ilo_in} <= knobs;
    @(posedge clk);
    load <= 0;
    @(posedge clk);
    check(code === value, $sformatf("code %0d after loading %0d", code, value));
    check({qup, qlo, iup, ilo} === knobs,
          $sformatf("knobs %0d %0d %0d %0d after loading %0d %0d %0d %0d", ilo, iup, qlo, qup,
                    knobs[0], knobs[1], knobs[2], knobs[3]));
  endtask

  // SEQUENCE
  real offsets [0:6] = '{-3.0, -1.0, -0.45, 0.0, 0.18, 1.5, 3.0};
  int  latencies [0:3] = '{1, 3, 2, 4};
  int  holds [0:3] = '{0, 0, 3, 6};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #1 rst_n = 0;
    #4 check(code === 5'd16 && busy === 0 && request === 0, "outputs in reset");
    check({ilo, iup, qlo, qup} === {4{5'd16}} && measure === SIDEBAND, "knobs in reset");
    repeat (3) @(posedge clk);
    rst_n <= 1;
    repeat (3) @(posedge clk);
    check(code === 5'd16 && {ilo, iup, qlo, qup} === {4{5'd16}}, "codes after reset");
    $display("untrimmed f term %.1f dBc (I), %.1f dBc (Q)", feedthrough_i, feedthrough_q);
    load_codes(5'd9, {5'd7, 5'd16, 5'd30, 5'd1});
    load_codes(5'd22, {5'd21, 5'd12, 5'd0, 5'd31});

    monitor = 1;
    foreach (offsets[offset_index])
      foreach (latencies[behaviour]) begin
        latency = latencies[behaviour];
        hold = holds[behaviour];
        run_sweep(offsets[offset_index], (offset_index + behaviour) % 4);
      end

    // reset in the middle of a sweep
    monitor = 0;
    @(posedge clk);
    sweep <= 1;
    @(posedge clk);
    sweep <= 0;
    repeat (1000) @(posedge clk);
    #3 rst_n = 0;
    #1 check(code === 5'd16 && busy === 0 && request === 0, "outputs in a reset during a sweep");
    check({ilo, iup, qlo, qup} === {4{5'd16}} && measure === SIDEBAND, "knobs in a reset during a sweep");
    @(posedge clk);
    rst_n <= 1;
    repeat (3) @(posedge clk);
    check(code === 5'd16 && {ilo, iup, qlo, qup} === {4{5'd16}} && busy === 0, "codes after a reset during a sweep");
    monitor = 1;
    run_sweep(1.5, 0);
    load_codes(5'd5, {5'd16, 5'd29, 5'd2, 5'd16});

    $display("worst f term after trim = %.2f dBc", worst_trimmed);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100ms;
    $fatal(1, "bench timed out");
  end

endmodule
