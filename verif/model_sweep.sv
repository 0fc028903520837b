// Prints the model's I and Q over every trim code at each drive level, and the f terms over every knob code.
`timescale 1ns / 1ps

module model_sweep;

  logic [4:0] code;
  logic [4:0] knob [0:3] = '{5'd16, 5'd16, 5'd16, 5'd16};
  real drive_mvp, phase_i, phase_q, amplitude_i, amplitude_q, phase_error, rejection;
  real f_i_re, f_i_im, f_q_re, f_q_im;
  string knob_names [0:3] = '{"ilo", "iup", "qlo", "qup"};

  quad_doubler_model model (
    .code(code), .knob_ilo(knob[0]), .knob_iup(knob[1]), .knob_qlo(knob[2]), .knob_qup(knob[3]),
    .drive_mvp(drive_mvp), .phase_i_deg(phase_i), .phase_q_deg(phase_q),
    .amplitude_i_mvp(amplitude_i), .amplitude_q_mvp(amplitude_q),
    .phase_error_deg(phase_error), .sideband_rejection_db(rejection),
    .f_i_re(f_i_re), .f_i_im(f_i_im), .f_q_re(f_q_re), .f_q_im(f_q_im),
    .feedthrough_i_dbc(), .feedthrough_q_dbc()
  );

  real drives [0:2] = '{100.0, 200.0, 400.0};

  initial begin
    #1;
    $display("drive_mvp code phase_error_deg amplitude_i_mvp amplitude_q_mvp sideband_rejection_db");
    foreach (drives[level]) begin
      drive_mvp = drives[level];
      for (int value = 0; value < 32; value++) begin
        code = value[4:0];
        #1 $display("%0.1f %0d %.6f %.6f %.6f %.6f", drive_mvp, code, phase_error, amplitude_i,
                    amplitude_q, rejection);
      end
    end

    // each knob alone, the others at 16
    if (model.knobs_modelled) begin
      $display("knob code f_i_re f_i_im f_q_re f_q_im");
      code = 5'd16;
      drive_mvp = 200.0;
      foreach (knob_names[which]) begin
        for (int value = 0; value < 32; value++) begin
          knob[which] = value[4:0];
          #1 $display("%s %0d %.9f %.9f %.9f %.9f", knob_names[which], value, f_i_re, f_i_im, f_q_re, f_q_im);
        end
        knob[which] = 5'd16;
      end
    end
    $finish;
  end

endmodule
