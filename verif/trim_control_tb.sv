`timescale 1ns / 1ps

module trim_control_tb;

  // The parameter files given by +model_parameters are test inputs of this bench, not the doubler's figures.
  localparam real PI = 3.14159265358979;

  logic        rst_n;
  logic        clk = 0, load = 0, sweep = 0, valid = 0;
  logic [4:0]  code_in = 0, code;
  logic [15:0] reading = 0;
  logic        busy, request;

  always #10 clk = ~clk;

  trim_control dut (.*);

  // PLANT AND REFERENCE
  // The reference copy is stepped through every code by the bench to get the expected readings.
  real        drive_mvp = 200.0;
  real        phase_error, amplitude_i, amplitude_q;
  real        reference_phase_error, reference_amplitude_i, reference_amplitude_q;
  logic [4:0] reference_code = 0;

  quad_doubler_model plant (
    .code(code), .drive_mvp(drive_mvp), .phase_i_deg(), .phase_q_deg(),
    .amplitude_i_mvp(amplitude_i), .amplitude_q_mvp(amplitude_q),
    .phase_error_deg(phase_error), .sideband_rejection_db()
  );

  quad_doubler_model reference (
    .code(reference_code), .drive_mvp(drive_mvp), .phase_i_deg(), .phase_q_deg(),
    .amplitude_i_mvp(reference_amplitude_i), .amplitude_q_mvp(reference_amplitude_q),
    .phase_error_deg(reference_phase_error), .sideband_rejection_db()
  );

  // Sideband rejection in 1/256 dB. The denominator is written as (1 - g)^2 + 2g(1 - cos t)
  // so rounding cannot make it negative; a perfect code gives infinity and reads all ones.
  function automatic logic [15:0] quantise(input real phase_deg, input real amplitude_i_mvp,
                                           input real amplitude_q_mvp);
    real ratio, cosine, rejection_db;
    ratio = amplitude_i_mvp / amplitude_q_mvp;
    cosine = $cos(phase_deg * PI / 180.0);
    rejection_db = 10.0 * $log10(((1.0 + ratio) ** 2 - 2.0 * ratio * (1.0 - cosine)) /
                                 ((1.0 - ratio) ** 2 + 2.0 * ratio * (1.0 - cosine)));
    if (!(rejection_db > 0.0)) return 16'd0;
    if (rejection_db * 256.0 >= 65535.0) return 16'hFFFF;
    return 16'($rtoi(rejection_db * 256.0 + 0.5));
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
  logic [4:0]  served_code [0:63];
  logic [15:0] served_reading [0:63];

  always begin : tester
    @(posedge clk);
    if (request) begin
      repeat (latency) @(posedge clk);
      if (served < 64) begin
        served_code[served] = code;
        served_reading[served] = quantise(phase_error, amplitude_i, amplitude_q);
      end
      reading <= quantise(phase_error, amplitude_i, amplitude_q);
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
  logic [4:0]  code_last = 0;

  always @(posedge clk) begin
    if (monitor && rst_n) begin
      check(!(request && !request_last && valid_last), "request raised while valid was high");
      check(!(!request && request_last && !valid_last), "request dropped before valid");
      check(!(code != code_last && busy_last && (request_last || valid_last)), "code changed during a reading");
      check(!(request && !busy), "request while not busy");
    end
    request_last <= request;
    valid_last <= valid;
    busy_last <= busy;
    code_last <= code;
  end

  // SWEEP
  // Variant 1 holds a stale all-ones reading on valid as the sweep starts, variant 2 raises
  // load with sweep, variant 3 holds sweep and load high for a while in the middle of the sweep.
  task automatic run_sweep(input real offset, input int variant);
    logic [15:0] expected [0:31];
    int best, ties, clocks;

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
    while (busy === 1 && clocks < 2000) begin
      if (variant == 3) begin
        sweep <= clocks >= 40 && clocks < 80;
        load <= clocks >= 40 && clocks < 80;
        code_in <= 5'd3;
      end
      @(posedge clk);
      clocks++;
    end
    sweep <= 0;
    load <= 0;

    // results
    check(busy === 0, "sweep did not finish");
    check(code === best[4:0], $sformatf("kept code %0d, expected %0d", code, best));
    check(served == 32, $sformatf("%0d readings taken", served));
    for (int index = 0; index < 32 && index < served; index++) begin
      check(served_code[index] === index[4:0],
            $sformatf("reading %0d taken at code %0d", index, served_code[index]));
      check(served_reading[index] === expected[index], $sformatf("plant and reference differ at code %0d", index));
    end
    repeat (4) @(posedge clk);
    check(code === best[4:0] && busy === 0 && request === 0, "outputs after the sweep");

    $display("offset %5.2f deg, latency %0d, hold %0d, variant %0d: kept %0d, expected %0d, reading %0d, ties %0d",
             offset, latency, hold, variant, code, best, expected[best], ties);
  endtask

  task automatic load_code(input logic [4:0] value);
    @(posedge clk);
    load <= 1;
    code_in <= value;
    @(posedge clk);
    load <= 0;
    @(posedge clk);
    check(code === value, $sformatf("code %0d after loading %0d", code, value));
  endtask

  // SEQUENCE
  real offsets [0:6] = '{-3.0, -1.0, -0.45, 0.0, 0.18, 1.5, 3.0};
  int  latencies [0:3] = '{1, 3, 2, 4};
  int  holds [0:3] = '{0, 0, 3, 6};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #1 rst_n = 0;
    #4 check(code === 5'd16 && busy === 0 && request === 0, "outputs in reset");
    repeat (3) @(posedge clk);
    rst_n <= 1;
    repeat (3) @(posedge clk);
    check(code === 5'd16, "code after reset");
    load_code(5'd9);
    load_code(5'd22);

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
    repeat (100) @(posedge clk);
    #3 rst_n = 0;
    #1 check(code === 5'd16 && busy === 0 && request === 0, "outputs in a reset during a sweep");
    @(posedge clk);
    rst_n <= 1;
    repeat (3) @(posedge clk);
    check(code === 5'd16 && busy === 0, "code after a reset during a sweep");
    monitor = 1;
    run_sweep(1.5, 0);
    load_code(5'd5);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #10ms;
    $fatal(1, "bench timed out");
  end

endmodule
