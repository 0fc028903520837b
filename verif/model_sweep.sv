// Prints the model's I and Q over every trim code at each drive level.
`timescale 1ns / 1ps

module model_sweep;

  logic [4:0] code;
  real drive_mvp, phase_i, phase_q, amplitude_i, amplitude_q, phase_error, rejection;

  quad_doubler_model model (
    .code(code), .drive_mvp(drive_mvp),
    .phase_i_deg(phase_i), .phase_q_deg(phase_q),
    .amplitude_i_mvp(amplitude_i), .amplitude_q_mvp(amplitude_q),
    .phase_error_deg(phase_error), .sideband_rejection_db(rejection)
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
    $finish;
  end

endmodule
