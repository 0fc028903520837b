// Measure selects and reading arithmetic of the tester that serves trim_control.
package trim_tester;

  localparam real PI = 3.14159265358979;
  localparam logic [1:0] SIDEBAND = 2'd0, REJECTION_I = 2'd1, REJECTION_Q = 2'd2;

  // readings in 1/256 dB, all ones at 256 dB and above
  function automatic logic [15:0] in_steps(input real decibels);
    if (!(decibels > 0.0)) return 16'd0;
    if (decibels * 256.0 >= 65535.0) return 16'hFFFF;
    return 16'($rtoi(decibels * 256.0 + 0.5));
  endfunction

  // Sideband rejection in 1/256 dB. The denominator is written as (1 - g)^2 + 2g(1 - cos t)
  // so rounding cannot make it negative; a perfect code gives infinity and reads all ones.
  function automatic logic [15:0] quantise(input real phase_deg, input real amplitude_i_mvp,
                                           input real amplitude_q_mvp);
    real ratio, cosine;
    ratio = amplitude_i_mvp / amplitude_q_mvp;
    cosine = $cos(phase_deg * PI / 180.0);
    return in_steps(10.0 * $log10(((1.0 + ratio) ** 2 - 2.0 * ratio * (1.0 - cosine)) /
                                  ((1.0 - ratio) ** 2 + 2.0 * ratio * (1.0 - cosine))));
  endfunction

endpackage
