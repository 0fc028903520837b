// Phase trim code register and production sweep for the quadrature doubler.
module trim_control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [4:0]  code_in,
  input  logic        sweep,
  output logic        busy,
  output logic        request,
  input  logic        valid,
  input  logic [15:0] reading,
  output logic [4:0]  code
);

  localparam logic [4:0] ZERO_TRIM = 5'd16;

  typedef enum logic [1:0] {IDLE, SETTLE, ASK, RELEASE} state_t;

  state_t      state;
  logic [4:0]  best_code;
  logic [15:0] best_reading;

  // SEQUENCE
  // A new code waits in SETTLE for valid low, so a reading still held for the last code
  // is never taken for the new one. The kept reading is replaced only by a higher one,
  // which keeps the lowest code of a tie.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      code <= ZERO_TRIM;
      best_code <= 5'd0;
      best_reading <= 16'd0;
    end else begin
      case (state)
        IDLE:
          if (sweep) begin
            code <= 5'd0;
            best_code <= 5'd0;
            best_reading <= 16'd0;
            state <= SETTLE;
          end else if (load) begin
            code <= code_in;
          end

        SETTLE:
          if (!valid) state <= ASK;

        ASK:
          if (valid) begin
            if (reading > best_reading) begin
              best_code <= code;
              best_reading <= reading;
            end
            state <= RELEASE;
          end

        RELEASE:
          if (!valid) begin
            if (code == 5'd31) begin
              code <= best_code;
              state <= IDLE;
            end else begin
              code <= code + 5'd1;
              state <= SETTLE;
            end
          end

        default:
          state <= IDLE;
      endcase
    end
  end

  // OUTPUTS
  always_comb begin
    busy = state != IDLE;
    request = state == ASK;
  end

endmodule
