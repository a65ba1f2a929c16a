module lmq_sar #(
  parameter int LOCK_CYCLES    = 24,
  parameter int RESTART_CYCLES = 200
) (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic [5:0] trim,
  output logic       half,
  output logic       cal,
  output logic       rst,
  output logic       park,
  output logic       az,
  output logic       done
);

  localparam int SETTLE_CYCLES   = 3;
  localparam int DETECTOR_CYCLES = 2;
  localparam int COUNT_WIDTH     = $clog2(LOCK_CYCLES + 1);
  localparam int TIMER_WIDTH     = $clog2(RESTART_CYCLES + 1);

  localparam logic [5:0] MIDSCALE = 6'b100000;
  localparam logic [5:0] MARGIN   = 6'd4;
  localparam logic [5:0] CODE_MIN = 6'd4;
  localparam logic [5:0] CODE_MAX = 6'd59;

  typedef enum logic [3:0] {
    SETTLE,
    TRIAL_ZERO,
    TRIAL_INTEGRATE,
    HALF_STEP,
    PRECHECK_ZERO,
    PRECHECK_INTEGRATE,
    LOCK,
    HIGH_ZERO,
    HIGH_INTEGRATE,
    LOW_ZERO,
    LOW_INTEGRATE,
    LOCKED
  } state_t;

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0]             bit_index;
  logic [5:0]             code;
  logic                   high_result;

  // enable synchroniser
  // en clears both stages at once, so every output returns to its idle value
  // without a clock; only the release of en is synchronised.
  logic [1:0] enable_sync;
  logic       run;

  always_ff @(posedge clk or negedge en)
    if (!en)
      enable_sync <= 2'b00;
    else
      enable_sync <= {enable_sync[0], 1'b1};

  assign run = enable_sync[1];

  // decision of the current trial bit
  logic [5:0] decided;
  logic       out_of_range;
  logic       timeout;
  logic       recalibrate;

  always_comb begin
    decided            = trim;
    decided[bit_index] = !cmp;
  end

  assign out_of_range = (decided < CODE_MIN) || (decided > CODE_MAX);
  assign timeout      = (timer == TIMER_WIDTH'(RESTART_CYCLES - 1)) && (state != LOCKED);

  // back to settle on a timeout, a code out of range or no LO
  assign recalibrate = timeout
                    || (state == TRIAL_INTEGRATE && bit_index == 3'd0 && out_of_range)
                    || (state == PRECHECK_INTEGRATE && !cmp);

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      state       <= SETTLE;
      count       <= '0;
      timer       <= '0;
      bit_index   <= 3'd5;
      code        <= MIDSCALE;
      high_result <= 1'b0;
      trim        <= MIDSCALE;
      half        <= 1'b0;
      cal         <= 1'b1;
      rst         <= 1'b1;
      park        <= 1'b1;
      az          <= 1'b1;
      done        <= 1'b0;
    end else if (recalibrate) begin
      state       <= SETTLE;
      count       <= '0;
      timer       <= '0;
      bit_index   <= 3'd5;
      code        <= MIDSCALE;
      high_result <= 1'b0;
      trim        <= MIDSCALE;
      half        <= 1'b0;
      cal         <= 1'b1;
      rst         <= 1'b1;
      park        <= 1'b1;
      az          <= 1'b1;
      done        <= 1'b0;
    end else begin
      if (state != LOCKED)
        timer <= timer + 1'b1;

      case (state)
        SETTLE:
          if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
            count <= '0;
            state <= TRIAL_ZERO;
          end else begin
            count <= count + 1'b1;
          end

        // successive approximation, msb first
        TRIAL_ZERO: begin
          az    <= 1'b0;
          state <= TRIAL_INTEGRATE;
        end

        TRIAL_INTEGRATE: begin
          az <= 1'b1;
          if (bit_index == 3'd0) begin
            code  <= decided;
            trim  <= decided;
            half  <= 1'b1;
            state <= HALF_STEP;
          end else begin
            trim                <= decided;
            trim[bit_index - 1] <= 1'b1;
            bit_index           <= bit_index - 1'b1;
            state               <= TRIAL_ZERO;
          end
        end

        // pre-release check, Q must read above I at zero vtune
        HALF_STEP: begin
          cal   <= 1'b0;
          trim  <= code - MARGIN;
          count <= '0;
          state <= PRECHECK_ZERO;
        end

        PRECHECK_ZERO:
          if (count == COUNT_WIDTH'(DETECTOR_CYCLES)) begin
            az    <= 1'b0;
            state <= PRECHECK_INTEGRATE;
          end else begin
            count <= count + 1'b1;
          end

        PRECHECK_INTEGRATE: begin
          trim  <= code;
          park  <= 1'b0;
          rst   <= 1'b0;
          count <= '0;
          state <= LOCK;
        end

        // loop closed
        LOCK:
          if (count == COUNT_WIDTH'(LOCK_CYCLES)) begin
            park  <= 1'b1;
            az    <= 1'b1;
            trim  <= code + MARGIN;
            state <= HIGH_ZERO;
          end else begin
            count <= count + 1'b1;
          end

        // lock check at code +- margin
        HIGH_ZERO: begin
          az    <= 1'b0;
          state <= HIGH_INTEGRATE;
        end

        HIGH_INTEGRATE: begin
          high_result <= cmp;
          az          <= 1'b1;
          trim        <= code - MARGIN;
          state       <= LOW_ZERO;
        end

        LOW_ZERO: begin
          az    <= 1'b0;
          state <= LOW_INTEGRATE;
        end

        LOW_INTEGRATE: begin
          trim <= code;
          park <= 1'b0;
          if (high_result && !cmp) begin
            done  <= 1'b1;
            state <= LOCKED;
          end else begin
            count <= COUNT_WIDTH'(1);
            state <= LOCK;
          end
        end

        LOCKED: ;

        default: state <= SETTLE;
      endcase
    end
  end

endmodule
