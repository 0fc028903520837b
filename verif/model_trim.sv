// Runs trim_control's whole sweep on the model with an exact tester and prints what it keeps.
`timescale 1ns / 1ps

module model_trim;

  import trim_tester::*;

  logic        rst_n = 0;
  logic        clk = 0, load = 0, sweep = 0, valid = 0;
  logic [4:0]  code_in = 0, ilo_in = 0, iup_in = 0, qlo_in = 0, qup_in = 0;
  logic [4:0]  code, ilo, iup, qlo, qup;
  logic [15:0] reading = 0;
  logic [1:0]  measure;
  logic        busy, request;
  real         drive_mvp = 200.0;
  real         phase_error, amplitude_i, amplitude_q, rejection;
  real         f_i_re, f_i_im, f_q_re, f_q_im, feedthrough_i, feedthrough_q;

  always #10 clk = ~clk;

  trim_control logic_under_test (.*);

  quad_doubler_model model (
    .code(code), .knob_ilo(ilo), .knob_iup(iup), .knob_qlo(qlo), .knob_qup(qup),
    .drive_mvp(drive_mvp), .phase_i_deg(), .phase_q_deg(),
    .amplitude_i_mvp(amplitude_i), .amplitude_q_mvp(amplitude_q),
    .phase_error_deg(phase_error), .sideband_rejection_db(rejection),
    .f_i_re(f_i_re), .f_i_im(f_i_im), .f_q_re(f_q_re), .f_q_im(f_q_im),
    .feedthrough_i_dbc(feedthrough_i), .feedthrough_q_dbc(feedthrough_q)
  );

  // TESTER
  always @(posedge clk) begin
    if (request && !valid) begin
      case (measure)
        REJECTION_I: reading <= in_steps(-feedthrough_i);
        REJECTION_Q: reading <= in_steps(-feedthrough_q);
        default:     reading <= in_steps(rejection);
      endcase
      valid <= 1;
    end else if (!request) begin
      valid <= 0;
    end
  end

  initial begin
    #1 if (!model.knobs_modelled) $fatal(1, "model_trim: no +knob_parameters");
    repeat (2) @(posedge clk);
    rst_n <= 1;
    @(posedge clk);
    $display("untrimmed_i_dbc = %.6f", feedthrough_i);
    $display("untrimmed_q_dbc = %.6f", feedthrough_q);
    sweep <= 1;
    @(posedge clk);
    sweep <= 0;
    @(posedge clk);
    wait (busy === 0);
    @(posedge clk);
    $display("ilo = %0d", ilo);
    $display("iup = %0d", iup);
    $display("qlo = %0d", qlo);
    $display("qup = %0d", qup);
    $display("code = %0d", code);
    $display("trimmed_i_dbc = %.6f", feedthrough_i);
    $display("trimmed_q_dbc = %.6f", feedthrough_q);
    $display("phase_error_deg = %.6f", phase_error);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "model_trim: the sweep did not end");
  end

endmodule
