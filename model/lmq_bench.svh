  localparam real LO_NOMINAL  = 0.2;
  localparam real IMBALANCE_LIMIT_DB = 0.5;

  // en rising 3 ns before an edge to park falling, and to done
  localparam real RELEASE_NS = 133.0;
  localparam real DONE_NS    = 443.0;

  string case_name;
  int    checks   = 0;
  int    failures = 0;

  // clock, rising edges at 5 ns + k * 10 ns
  logic clk = 1'b0;
  bit   clock_running = 1'b1;

  always begin
    #5;
    if (clock_running)
      clk = !clk;
  end

  // macro model with the sar
  logic       en;
  real        lo_frequency, lo_amplitude, offset;
  logic [5:0] trim;
  logic       half, cal, rst, park, az, done, cmp;
  real        vtune, imbalance_db, detector_v;

  lmq_model model (
    .clk          (clk),
    .en           (en),
    .lo_frequency (lo_frequency),
    .lo_amplitude (lo_amplitude),
    .offset       (offset),
    .trim         (trim),
    .half         (half),
    .cal          (cal),
    .rst          (rst),
    .park         (park),
    .az           (az),
    .done         (done),
    .cmp          (cmp),
    .vtune        (vtune),
    .imbalance_db (imbalance_db),
    .detector_v   (detector_v)
  );

  // event times and counts of the macro model
  real  en_rise_time, release_time, done_time;
  int   releases, restarts, done_rises;
  bit   unknown_seen;

  always @(posedge en) begin
    en_rise_time = $realtime;
    release_time = -1.0;
    done_time    = -1.0;
  end

  // rst falls only at the release, park also after each lock check
  always @(negedge rst)
    if (en === 1'b1) begin
      releases++;
      if (release_time < 0.0)
        release_time = $realtime;
    end

  // the search's code, read in the half step
  int found_code;

  always @(negedge clk)
    if (half === 1'b1 && cal === 1'b1)
      found_code = trim;

  always @(posedge done) begin
    done_rises++;
    if (done_time < 0.0)
      done_time = $realtime;
  end

  always @(negedge half)
    if (en === 1'b1)
      restarts++;

  always @(clk or en or trim or half or cal or rst or park or az or done or cmp)
  // $isunknown of a concatenation reads 1 in Icarus 13 whatever the bits, so the xor reduction is used
    if ((^{trim, half, cal, rst, park, az, done, cmp}) === 1'bx && $realtime > 0.0) begin
      if (!unknown_seen)
        $display("note %s: unknown output at %0.3f ns: trim %b half %b cal %b rst %b park %b az %b done %b cmp %b",
                 case_name, $realtime, trim, half, cal, rst, park, az, done, cmp);
      unknown_seen = 1'b1;
    end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail %s: %s at %0.1f ns", case_name, what, $realtime);
    end
  endtask

  function automatic bit idle_outputs();
    return trim === 6'd32 && half === 1'b0 && cal === 1'b1 && rst === 1'b1 && park === 1'b1
        && az === 1'b1 && done === 1'b0;
  endfunction

  // en rises 3 ns before a rising edge
  task automatic enable();
    @(posedge clk);
    #7 en = 1'b1;
  endtask

  task automatic disable_for(input real low_ns);
    en = 1'b0;
    #(low_ns);
  endtask

  // release at the 14th edge from the first that samples en, done at the 45th
  task automatic check_sequence_times(input string what);
    real first_edge;
    first_edge = en_rise_time + 3.0;
    check(release_time > 0.0 && release_time - first_edge > RELEASE_NS - 3.01 && release_time - first_edge < RELEASE_NS - 2.99,
          $sformatf("%s release %0.2f ns after en, expected %0.0f", what, release_time - en_rise_time, RELEASE_NS));
    check(done_time > 0.0 && done_time - first_edge > DONE_NS - 3.01 && done_time - first_edge < DONE_NS - 2.99,
          $sformatf("%s done %0.2f ns after en, expected %0.0f", what, done_time - en_rise_time, DONE_NS));
  endtask

  // offset that puts the search's decision threshold mid-way between codes k and k + 1
  function automatic real offset_for_code(input int k);
    real balance;
    balance = -model.analog.CMP_OFFSET_V * model.analog.C_PARKED / (model.analog.OTA_GM * 5e-9);
    return balance - model.analog.DET_OFFSET_V - model.analog.DAC_STEP_V * (real'(k) + 0.5 - model.analog.DAC_ZERO_CODE);
  endfunction

  // simulated-time limit, so a hung case ends
  initial begin
    #100000;
    $fatal(1, "case %s ran past 100 us", case_name);
  end
