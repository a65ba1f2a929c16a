`timescale 1ns/1ps

module lmq_model_tb;

  `include "lmq_bench.svh"

  // one corner's parameters, as defparam lines on model.analog, from a generated file
`ifdef LMQ_CORNER
  `include "lmq_corner.svh"
`endif

  // analog alone, driven from the bench, at four ota gains
  logic [5:0] loop_trim = 6'd32;
  logic       loop_half = 1'b0;
  logic       loop_cal  = 1'b0;
  logic       loop_rst  = 1'b1;
  logic       loop_park = 1'b0;
  logic       loop_az   = 1'b0;
  real        loop_frequency, loop_offset;

  localparam int GAINS = 4;
  real gain_db [GAINS] = '{20.0, 30.0, 40.29, 60.0};
  real loop_vtune [GAINS];
  real loop_imbalance [GAINS];
  logic loop_cmp [GAINS];
  real unused_det [GAINS], unused_i [GAINS], unused_q [GAINS];

  // offset of the detector cancels the dac at code 32
  defparam loop_20.OTA_GAIN_DB  = 20.0;
  defparam loop_30.OTA_GAIN_DB  = 30.0;
  defparam loop_40.OTA_GAIN_DB  = 40.29;
  defparam loop_60.OTA_GAIN_DB  = 60.0;
  defparam loop_20.DET_OFFSET_V = -0.25 * 7.54e-3;
  defparam loop_30.DET_OFFSET_V = -0.25 * 7.54e-3;
  defparam loop_40.DET_OFFSET_V = -0.25 * 7.54e-3;
  defparam loop_60.DET_OFFSET_V = -0.25 * 7.54e-3;

  lmq_model_analog loop_20 (clk, loop_trim, loop_half, loop_cal, loop_rst, loop_park, loop_az,
                            loop_frequency, LO_NOMINAL, loop_offset, loop_cmp[0], loop_vtune[0],
                            loop_imbalance[0], unused_det[0], unused_i[0], unused_q[0]);
  lmq_model_analog loop_30 (clk, loop_trim, loop_half, loop_cal, loop_rst, loop_park, loop_az,
                            loop_frequency, LO_NOMINAL, loop_offset, loop_cmp[1], loop_vtune[1],
                            loop_imbalance[1], unused_det[1], unused_i[1], unused_q[1]);
  lmq_model_analog loop_40 (clk, loop_trim, loop_half, loop_cal, loop_rst, loop_park, loop_az,
                            loop_frequency, LO_NOMINAL, loop_offset, loop_cmp[2], loop_vtune[2],
                            loop_imbalance[2], unused_det[2], unused_i[2], unused_q[2]);
  lmq_model_analog loop_60 (clk, loop_trim, loop_half, loop_cal, loop_rst, loop_park, loop_az,
                            loop_frequency, LO_NOMINAL, loop_offset, loop_cmp[3], loop_vtune[3],
                            loop_imbalance[3], unused_det[3], unused_i[3], unused_q[3]);

  // vtune where the model's filter balances at f
  function automatic real balance_vtune(input real f);
    real low, high, middle;
    low  = 0.0;
    high = 1.2;
    repeat (50) begin
      middle = (low + high) / 2.0;
      if (model.analog.imbalance(f, middle) > 0.0)
        low = middle;
      else
        high = middle;
    end
    return middle;
  endfunction

  // detector difference against imbalance, in volts per db
  function automatic real sensitivity(input real f, input real vt);
    real step, above, below;
    step  = 1e-3;
    above = loop_40.squarer(f, loop_40.buffer_q(f, LO_NOMINAL, vt + step))
          - loop_40.squarer(f, loop_40.buffer_i(f, LO_NOMINAL, vt + step));
    below = loop_40.squarer(f, loop_40.buffer_q(f, LO_NOMINAL, vt - step))
          - loop_40.squarer(f, loop_40.buffer_i(f, LO_NOMINAL, vt - step));
    return (above - below) / (loop_40.imbalance(f, vt + step) - loop_40.imbalance(f, vt - step));
  endfunction


  task automatic lock_at(input real f);
    real target;
    lo_frequency = f;
    disable_for(100.0);
    enable();
    #(DONE_NS + 100.0);
    check_sequence_times($sformatf("%0.1f ghz", f / 1e9));
    check(done === 1'b1, "done high 100 ns after done time");
    check(imbalance_db < IMBALANCE_LIMIT_DB && imbalance_db > -IMBALANCE_LIMIT_DB,
          $sformatf("locked imbalance %0.3f db", imbalance_db));
    target = balance_vtune(f);
    check(vtune - target < 0.01 && vtune - target > -0.01,
          $sformatf("locked vtune %0.4f v against balance %0.4f v", vtune, target));
    $display("note %s: %0.1f ghz, done %0.1f ns after en, vtune %0.4f v, balance %0.4f v, imbalance %0.3f db, trim %0d",
             case_name, f / 1e9, done_time - en_rise_time, vtune, target, imbalance_db, trim);
  endtask

  // open loop: the filter balances exactly at its centre, Q below it leads below I
  task automatic open_loop();
    real vt, fc;
    real vts [4] = '{0.0, 0.74, 0.81, 0.85};
    foreach (vts[index]) begin
      vt = vts[index];
      fc = loop_40.centre_frequency(vt);
      check(loop_40.imbalance(fc * 0.9, vt) < 0.0, $sformatf("imbalance below the centre at %0.2f v", vt));
      check(loop_40.imbalance(fc * 1.1, vt) > 0.0, $sformatf("imbalance above the centre at %0.2f v", vt));
      check(loop_40.imbalance(fc * 0.999, vt) < 0.0 && loop_40.imbalance(fc * 1.001, vt) > 0.0,
            $sformatf("sign change at the centre, %0.2f v", vt));
      $display("note %s: vtune %0.2f v, centre %0.4f ghz", case_name, vt, fc / 1e9);
    end

    // the ppf bench's own figures at tt
    check(loop_40.centre_frequency(0.0) > 1.3273e9 * 0.99 && loop_40.centre_frequency(0.0) < 1.3273e9 * 1.01,
          "centre at vtune 0 against the ppf bench's 1.3273 ghz");
    check(balance_vtune(2e9) - 0.73788 < 0.005 && balance_vtune(2e9) - 0.73788 > -0.005, "2 ghz balance vtune");
    check(balance_vtune(4e9) - 0.80888 < 0.005 && balance_vtune(4e9) - 0.80888 > -0.005, "4 ghz balance vtune");
    check(balance_vtune(6e9) - 0.84922 < 0.005 && balance_vtune(6e9) - 0.84922 > -0.005, "6 ghz balance vtune");

    // loop sign: vtune at 0 and cal off, the detector reads Q above I
    loop_frequency = 4e9;
    loop_offset    = 0.0;
    loop_rst       = 1'b1;
    loop_park      = 1'b1;
    loop_az        = 1'b0;
    #100;
    check(unused_det[2] > 0.01, $sformatf("detector %0.1f mv at vtune 0, 4 ghz", unused_det[2] * 1e3));
    check(loop_vtune[2] < 0.001, "vtune held at 0 by rst");
  endtask

  // closed loop: the finite-gain residual falls as the ota's gain rises
  task automatic closed_loop();
    real predicted, s;
    loop_frequency = 4e9;
    loop_offset    = 0.0;
    loop_park      = 1'b0;
    loop_az        = 1'b0;
    loop_rst       = 1'b1;
    #20 loop_rst   = 1'b0;
    #3000;
    for (int index = 0; index < GAINS; index++) begin
      s = sensitivity(loop_frequency, loop_vtune[index]);
      predicted = (loop_vtune[index] - loop_40.OTA_V_CAL) / 10.0 ** (gain_db[index] / 20.0) / s;
      $display("note %s: ota gain %0.2f db, vtune %0.4f v, imbalance %0.5f db, finite-gain prediction %0.5f db, s %0.2f mv/db",
               case_name, gain_db[index], loop_vtune[index], loop_imbalance[index], predicted, s * 1e3);
      check(loop_imbalance[index] - predicted < 0.2 * (predicted > 0 ? predicted : -predicted) + 0.002
            && loop_imbalance[index] - predicted > -0.2 * (predicted > 0 ? predicted : -predicted) - 0.002,
            $sformatf("residual at %0.2f db of ota gain", gain_db[index]));
      if (index > 0)
        check((loop_imbalance[index] > 0 ? loop_imbalance[index] : -loop_imbalance[index])
              < (loop_imbalance[index - 1] > 0 ? loop_imbalance[index - 1] : -loop_imbalance[index - 1]),
              $sformatf("residual falls from %0.2f to %0.2f db of gain", gain_db[index - 1], gain_db[index]));
    end
  endtask

  // no lo: no release, vtune at 0, restarts from the failed pre-check
  task automatic no_lo();
    real highest;
    lo_amplitude = 0.0;
    lo_frequency = 4e9;
    disable_for(100.0);
    restarts = 0;
    releases = 0;
    done_rises = 0;
    highest = 0.0;
    enable();
    repeat (10000) begin
      #1;
      if (vtune > highest)
        highest = vtune;
    end
    check(done_rises == 0, "done rose with no lo");
    check(releases == 0, $sformatf("%0d releases with no lo", releases));
    check(restarts >= 2, $sformatf("%0d restarts in 10 us", restarts));
    check(highest < 0.005, $sformatf("vtune reached %0.1f mv", highest * 1e3));
    $display("note %s: %0d restarts in 10 us, highest vtune %0.3f mv", case_name, restarts, highest * 1e3);
  endtask

  // out of the band: done may rise only on a true lock
  task automatic out_of_band(input real f);
    int wrong;
    real worst, first_wrong;
    string done_text;
    lo_frequency = f;
    lo_amplitude = LO_NOMINAL;
    disable_for(100.0);
    restarts = 0;
    releases = 0;
    done_rises = 0;
    wrong = 0;
    worst = 0.0;
    first_wrong = -1.0;
    enable();
    repeat (10000) begin
      #1;
      if (done === 1'b1 && (imbalance_db > IMBALANCE_LIMIT_DB || imbalance_db < -IMBALANCE_LIMIT_DB)) begin
        wrong++;
        if (first_wrong < 0.0)
          first_wrong = $realtime - en_rise_time;
        if ((imbalance_db > 0 ? imbalance_db : -imbalance_db) > worst)
          worst = imbalance_db > 0 ? imbalance_db : -imbalance_db;
      end
    end
    done_text = "never";
    if (done_time > 0.0)
      done_text = $sformatf("at %0.1f ns after en", done_time - en_rise_time);
    check(wrong == 0, $sformatf("done high for %0d ns with the imbalance beyond %0.1f db, from %0.1f ns after en, worst %0.2f db",
                                wrong, IMBALANCE_LIMIT_DB, first_wrong, worst));
    $display("note %s: %0.1f ghz, %0d releases, %0d restarts, done %s, vtune %0.4f v, imbalance %0.3f db after 10 us",
             case_name, f / 1e9, releases, restarts, done_text, vtune, imbalance_db);
  endtask

  // en dropped between edges, then raised again
  task automatic enable_pulse(input real low_after_ns);
    lo_frequency = 4e9;
    lo_amplitude = LO_NOMINAL;
    disable_for(100.0);
    enable();
    #(low_after_ns);
    #2.5 en = 1'b0;
    #0.5;
    check(idle_outputs(), $sformatf("outputs idle 0.5 ns after en falls, %0.0f ns after en", low_after_ns));
    #29.5;
    check(vtune < 0.005, $sformatf("vtune %0.1f mv 30 ns after en falls", vtune * 1e3));
    check(idle_outputs(), "outputs idle while en is low");
    enable();
    #(DONE_NS + 100.0);
    check_sequence_times("after the pulse");
    check(imbalance_db < IMBALANCE_LIMIT_DB && imbalance_db > -IMBALANCE_LIMIT_DB,
          $sformatf("imbalance %0.3f db after the restart", imbalance_db));
  endtask


  task automatic trim_ends();
    int codes [10] = '{0, 1, 2, 3, 4, 59, 60, 61, 62, 63};
    lo_frequency = 4e9;
    lo_amplitude = LO_NOMINAL;
    foreach (codes[index]) begin
      offset = offset_for_code(codes[index]);
      disable_for(100.0);
      releases = 0;
      done_rises = 0;
      found_code = -1;
      enable();
      #(DONE_NS + 100.0);
      if (codes[index] >= 4 && codes[index] <= 59) begin
        check_sequence_times($sformatf("code %0d", codes[index]));
        check(trim === 6'(codes[index]) && found_code == codes[index],
              $sformatf("code %0d needed, search found %0d, trim %0d", codes[index], found_code, trim));
      end else begin
        #2000;
        check(releases == 0 && done_rises == 0,
              $sformatf("code %0d needed: %0d releases, %0d done", codes[index], releases, done_rises));
      end
      $display("note %s: offset %0.2f mv, code %0d needed, search found %0d, %0d releases, done %b",
               case_name, offset * 1e3, codes[index], found_code, releases, done);
    end
    offset = 0.0;
  endtask

  // the search at the tt poles: a trial's az half leaves part of an msb step unsettled
  task automatic trim_sweep();
    int exact;
    lo_frequency = 4e9;
    lo_amplitude = LO_NOMINAL;
    exact = 0;
    for (int k = 4; k <= 59; k += 5) begin
      offset = offset_for_code(k);
      disable_for(100.0);
      found_code = -1;
      enable();
      #(DONE_NS + 20.0);
      check(found_code - k <= 1 && found_code - k >= -1 && done === 1'b1,
            $sformatf("code %0d needed, search found %0d, done %b", k, found_code, done));
      if (found_code == k)
        exact++;
      else
        $display("note %s: code %0d needed, search found %0d", case_name, k, found_code);
    end
    $display("note %s: %0d of 12 codes found exactly", case_name, exact);
    offset = 0.0;
  endtask

  // clock stopped: no done and no unknown output
  task automatic clock_stopped();
    lo_frequency = 4e9;
    lo_amplitude = LO_NOMINAL;

    // never started
    disable_for(100.0);
    wait (clk == 1'b0);
    clock_running = 1'b0;
    done_rises = 0;
    #3 en = 1'b1;
    #2000;
    check(!unknown_seen && done_rises == 0 && idle_outputs(), "clock never started");

    // stopped low in the search, then high in the lock
    clock_running = 1'b1;
    disable_for(100.0);
    enable();
    #75;
    wait (clk == 1'b0);
    clock_running = 1'b0;
    done_rises = 0;
    #2000;
    check(!unknown_seen && done_rises == 0, "clock stopped low in the search");
    clock_running = 1'b1;
    disable_for(100.0);
    enable();
    #250;
    wait (clk == 1'b1);
    clock_running = 1'b0;
    done_rises = 0;
    #2000;
    check(!unknown_seen && done_rises == 0, "clock stopped high in the lock");
    clock_running = 1'b1;
  endtask

  initial begin
    en           = 1'b0;
    lo_frequency = 4e9;
    lo_amplitude = LO_NOMINAL;
    offset       = 0.0;
    loop_frequency = 4e9;
    loop_offset  = 0.0;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no +case given");

    // string case statements do not run in vvp, so the case is matched by its plusarg
    if ($test$plusargs("case=open_loop"))
      open_loop();
    else if ($test$plusargs("case=closed_loop"))
      closed_loop();
    else if ($test$plusargs("case=lock_2g"))
      lock_at(2e9);
    else if ($test$plusargs("case=lock_4g"))
      lock_at(4e9);
    else if ($test$plusargs("case=lock_6g"))
      lock_at(6e9);
    else if ($test$plusargs("case=no_lo"))
      no_lo();
    else if ($test$plusargs("case=lo_1g5"))
      out_of_band(1.5e9);
    else if ($test$plusargs("case=lo_7g"))
      out_of_band(7e9);
    else if ($test$plusargs("case=enable_cal"))
      enable_pulse(70.0);
    else if ($test$plusargs("case=enable_lock"))
      enable_pulse(250.0);
    else if ($test$plusargs("case=trim_ends"))
      trim_ends();
    else if ($test$plusargs("case=trim_sweep"))
      trim_sweep();
    else if ($test$plusargs("case=clock_stopped"))
      clock_stopped();
    else
      $fatal(1, "unknown case %s", case_name);

    if (!$test$plusargs("case=open_loop") && !$test$plusargs("case=closed_loop"))
      check(!unknown_seen, "an output went unknown");
    $display("case %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
