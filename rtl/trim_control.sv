// Phase trim and offset knob registers of the quadrature doubler, with their production sweep.
module trim_control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [4:0]  code_in,
  input  logic [4:0]  ilo_in,
  input  logic [4:0]  iup_in,
  input  logic [4:0]  qlo_in,
  input  logic [4:0]  qup_in,
  input  logic        sweep,
  output logic        busy,
  output logic        request,
  output logic [1:0]  measure,
  input  logic        valid,
  input  logic [15:0] reading,
  output logic [4:0]  ilo,
  output logic [4:0]  iup,
  output logic [4:0]  qlo,
  output logic [4:0]  qup,
  output logic [4:0]  code
);

  localparam logic [4:0] ZERO_TRIM = 5'd16;

  typedef enum logic [1:0] {IDLE, SETTLE, ASK, RELEASE} state_t;

  // measure select
  localparam logic [1:0] SIDEBAND = 2'd0;
  localparam logic [1:0] REJECTION_I = 2'd1;
  localparam logic [1:0] REJECTION_Q = 2'd2;

  // Stages 0 to 7 sweep the knobs: bit 2 picks the multiplier, bit 1 the pass and bit 0 the
  // port, so each pass takes the lower knob and then the upper one. Stage 8 sweeps the phase.
  localparam logic [3:0] PHASE = 4'd8;

  state_t          state;
  logic [3:0]      stage, next_stage;
  logic [3:0][4:0] knob;   // ILO, IUP, QLO, QUP from index 0
  logic [4:0]      best_code;
  logic [15:0]     best_reading;
  logic [1:0]      swept, following;
  logic [4:0]      trial;

  assign next_stage = stage + 4'd1;
  assign swept = {stage[2], stage[0]};
  assign following = {next_stage[2], next_stage[0]};
  assign trial = stage == PHASE ? code : knob[swept];

  // SEQUENCE
  // A new code waits in SETTLE for valid low, so a reading still held for the last code
  // is never taken for the new one. The kept reading is replaced only by a higher one,
  // which keeps the lowest code of a tie.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      stage <= 4'd0;
      code <= ZERO_TRIM;
      knob <= {4{ZERO_TRIM}};
      best_code <= 5'd0;
      best_reading <= 16'd0;
    end else begin
      case (state)
        IDLE:
          if (sweep) begin
            stage <= 4'd0;
            code <= ZERO_TRIM;
            knob <= {ZERO_TRIM, ZERO_TRIM, ZERO_TRIM, 5'd0};
            best_code <= 5'd0;
            best_reading <= 16'd0;
            state <= SETTLE;
          end else if (load) begin
            code <= code_in;
            knob <= {qup_in, qlo_in, iup_in, ilo_in};
          end

        SETTLE:
          if (!valid) state <= ASK;

        ASK:
          if (valid) begin
            if (reading > best_reading) begin
              best_code <= trial;
              best_reading <= reading;
            end
            state <= RELEASE;
          end

        RELEASE:
          if (!valid) begin
            if (trial != 5'd31) begin
              if (stage == PHASE) code <= code + 5'd1;
              else knob[swept] <= trial + 5'd1;
              state <= SETTLE;
            end else if (stage == PHASE) begin
              code <= best_code;
              state <= IDLE;
            end else begin
              // keep this knob's best and start the next register at code 0
              knob[swept] <= best_code;
              if (stage == 4'd7) code <= 5'd0;
              else knob[following] <= 5'd0;
              stage <= next_stage;
              best_code <= 5'd0;
              best_reading <= 16'd0;
              state <= SETTLE;
            end
          end

        default:
          state <= IDLE;
      endcase
    end
  end

  // OUTPUTS
  assign busy = state != IDLE;
  assign request = state == ASK;
  assign measure = state == IDLE || stage == PHASE ? SIDEBAND : stage[2] ? REJECTION_Q : REJECTION_I;
  assign {qup, qlo, iup, ilo} = knob;

endmodule
