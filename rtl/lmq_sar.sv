module lmq_sar #(
  parameter int LOCK_CYCLES    = 24,
  parameter int RESTART_CYCLES = 200,
  parameter int MARGIN         = 4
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

  localparam int COUNT_WIDTH  = 8;
  localparam int TIMER_WIDTH  = 11;
  localparam int SETTLE_LAST  = 1;

  // cycles between unparking after a passed lock check and done
  localparam int RECOVER_CYCLES = 3;

  // cycles from run to the end of the first lock check
  localparam int FIRST_CHECK_END = 2 + 6 + 1 + 2 + 1 + LOCK_CYCLES + 4 + RECOVER_CYCLES;

  // Two steps are enough to refuse a missing LO, whose output sits within half a step of the
  // trim point, and they leave the pre-check passing at ss_hot, 6 GHz, where Q leads I at zero
  // vtune by only about three steps.
  localparam int PRECHECK_MARGIN = 2;

  // a code whose lock check would leave 0 to 63 fails calibration
  localparam int CODE_LOW  = (MARGIN > 4) ? MARGIN : 4;
  localparam int CODE_HIGH = (63 - MARGIN < 59) ? 63 - MARGIN : 59;

  localparam logic [5:0] MIDSCALE = 6'b100000;
  localparam logic [5:0] CODE_MIN = 6'(CODE_LOW);
  localparam logic [5:0] CODE_MAX = 6'(CODE_HIGH);

  // parameter checks at elaboration
  if (LOCK_CYCLES < 1 || LOCK_CYCLES >= 2 ** COUNT_WIDTH) begin : lock_cycles_check
    $fatal(1, "LOCK_CYCLES does not fit the lock counter");
  end
  if (RESTART_CYCLES >= 2 ** TIMER_WIDTH) begin : restart_width_check
    $fatal(1, "RESTART_CYCLES does not fit the timer");
  end
  if (RESTART_CYCLES <= FIRST_CHECK_END) begin : restart_order_check
    $fatal(1, "RESTART_CYCLES restarts calibration before the first lock check ends");
  end
  if (MARGIN < 1 || MARGIN > 16) begin : margin_check
    $fatal(1, "MARGIN must lie between 1 and 16");
  end

  typedef enum logic [3:0] {
    SETTLE,
    TRIAL,
    HALF_STEP,
    PRECHECK_SETTLE,
    PRECHECK,
    RELEASE,
    LOCK,
    CHECK_SETTLE,
    CHECK_HIGH,
    CHECK_LOW,
    CHECK_RESTORE,
    RECOVER,
    LOCKED
  } state_t;

  typedef struct packed {
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [TIMER_WIDTH-1:0] timer;
    logic [2:0]             bit_index;
    logic                   deciding;
    logic [5:0]             code;
    logic [5:0]             trim;
    logic                   high_result;
    logic                   half;
    logic                   cal;
    logic                   rst;
    logic                   park;
    logic                   az_hold;
    logic                   az_half;
    logic                   done;
  } regs_t;

  function automatic regs_t idle();
    regs_t value;
    value           = '0;
    value.state     = SETTLE;
    value.bit_index = 3'd5;
    value.code      = MIDSCALE;
    value.trim      = MIDSCALE;
    value.cal       = 1'b1;
    value.rst       = 1'b1;
    value.park      = 1'b1;
    value.az_hold   = 1'b1;
    return value;
  endfunction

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

  // half-cycle phase
  // first_half is high from each rising edge to the next falling edge: the
  // rising-edge flop toggles, and the falling-edge flop follows it.
  logic toggle_rise, toggle_fall, first_half;

  always_ff @(posedge clk or negedge run)
    if (!run)
      toggle_rise <= 1'b0;
    else
      toggle_rise <= !toggle_rise;

  always_ff @(negedge clk or negedge run)
    if (!run)
      toggle_fall <= 1'b0;
    else
      toggle_fall <= toggle_rise;

  assign first_half = toggle_rise ^ toggle_fall;

  // comparator read at the falling edge
  // The comparator fires on the rising edge that ends an integration and has
  // the first half cycle to decide.
  logic decision;

  always_ff @(negedge clk or negedge run)
    if (!run)
      decision <= 1'b0;
    else
      decision <= cmp;

  regs_t r;

  // bit under decision
  // In the cycle after its trial the bit follows the comparator while the
  // clock is high, so the next trial's trim settles during its own az half
  // although the decision arrives after the edge that starts that trial.
  logic [5:0] decided;
  logic       decided_bit;
  logic [2:0] decided_index;

  assign decided_index = r.bit_index + 3'd1;
  assign decided_bit   = first_half ? !cmp : !decision;

  always_comb begin
    decided = r.code;
    if (r.deciding)
      decided[decided_index] = decided_bit;
  end

  logic out_of_range;
  logic timeout;
  logic recalibrate;

  assign out_of_range = (decided < CODE_MIN) || (decided > CODE_MAX);
  assign timeout      = (r.timer == TIMER_WIDTH'(RESTART_CYCLES - 1)) && (r.state != LOCKED);

  // back to settle on a timeout, a code out of range or no LO
  assign recalibrate = timeout
                    || (r.state == HALF_STEP && out_of_range)
                    || (r.state == RELEASE && !decision);

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      r <= idle();
    end else if (recalibrate) begin
      r <= idle();
    end else begin
      if (r.state != LOCKED)
        r.timer <= r.timer + 1'b1;

      case (r.state)
        SETTLE:
          if (r.count == COUNT_WIDTH'(SETTLE_LAST)) begin
            r.count   <= '0;
            r.az_hold <= 1'b0;
            r.az_half <= 1'b1;
            r.state   <= TRIAL;
          end else begin
            r.count <= r.count + 1'b1;
          end

        // successive approximation, msb first, one cycle a bit
        TRIAL: begin
          if (r.bit_index == 3'd0) begin
            // bit_index wraps so that bit 0 is the one under decision
            r.code      <= decided;
            r.deciding  <= 1'b1;
            r.bit_index <= 3'd7;
            r.half      <= 1'b1;
            r.az_hold   <= 1'b1;
            r.az_half   <= 1'b0;
            r.state     <= HALF_STEP;
          end else begin
            r.deciding  <= 1'b1;
            r.code      <= decided | (6'b1 << (r.bit_index - 3'd1));
            r.bit_index <= r.bit_index - 3'd1;
          end
        end

        // last bit decided here, cal still set
        HALF_STEP: begin
          r.code     <= decided;
          r.deciding <= 1'b0;
          r.cal      <= 1'b0;
          r.trim     <= decided - 6'(PRECHECK_MARGIN);
          r.state    <= PRECHECK_SETTLE;
        end

        // pre-release check, Q must read above I at zero vtune
        PRECHECK_SETTLE: begin
          r.az_hold <= 1'b0;
          r.az_half <= 1'b1;
          r.state   <= PRECHECK;
        end

        PRECHECK: begin
          r.az_hold <= 1'b1;
          r.az_half <= 1'b0;
          r.state   <= RELEASE;
        end

        RELEASE: begin
          r.trim    <= r.code;
          r.park    <= 1'b0;
          r.rst     <= 1'b0;
          r.az_hold <= 1'b0;
          r.count   <= '0;
          r.state   <= LOCK;
        end

        // loop closed
        LOCK:
          if (r.count == COUNT_WIDTH'(LOCK_CYCLES - 1)) begin
            r.park    <= 1'b1;
            r.az_hold <= 1'b1;
            r.trim    <= r.code + 6'(MARGIN);
            r.state   <= CHECK_SETTLE;
          end else begin
            r.count <= r.count + 1'b1;
          end

        // lock check at code + margin and code - margin, parked
        CHECK_SETTLE: begin
          r.az_hold <= 1'b0;
          r.az_half <= 1'b1;
          r.state   <= CHECK_HIGH;
        end

        CHECK_HIGH: begin
          r.trim  <= r.code - 6'(MARGIN);
          r.state <= CHECK_LOW;
        end

        // trim restored a cycle before the ota is unparked
        CHECK_LOW: begin
          r.high_result <= decision;
          r.trim        <= r.code;
          r.az_hold     <= 1'b1;
          r.az_half     <= 1'b0;
          r.state       <= CHECK_RESTORE;
        end

        CHECK_RESTORE: begin
          r.park    <= 1'b0;
          r.az_hold <= 1'b0;
          r.count   <= '0;
          if (r.high_result && !decision) begin
            r.state <= RECOVER;
          end else begin
            r.state <= LOCK;
          end
        end

        // unparking shares the calibration level on the ota's output with vtune, so done
        // waits until the loop has taken that kick back
        RECOVER:
          if (r.count == COUNT_WIDTH'(RECOVER_CYCLES - 1)) begin
            r.done  <= 1'b1;
            r.state <= LOCKED;
          end else begin
            r.count <= r.count + 1'b1;
          end

        LOCKED: ;

        default: r.state <= SETTLE;
      endcase
    end
  end

  // outputs
  // The logic's flops hold no defined value until the first clock edge, so
  // the outputs take their idle values straight from en and run.
  logic active;

  assign active = en && run;

  always_comb begin
    trim = r.trim;
    if (r.state == TRIAL || r.state == HALF_STEP)
      trim = decided;
    if (!active)
      trim = MIDSCALE;
  end

  assign half = active && r.half;
  assign cal  = !active || r.cal;
  assign rst  = !active || r.rst;
  assign park = !active || r.park;
  assign az   = !active || r.az_hold || (r.az_half && first_half);
  assign done = active && r.done;

endmodule
