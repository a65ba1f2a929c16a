`timescale 1ns/1ps

module lmq_sar_tb;

  `include "lmq_bench.svh"

  // Both poles are taken at 1 GHz so that every trial settles within its az half, and the code
  // that the search finds must be the offset's own. The model-test bench keeps the tt poles.
  defparam model.analog.DET_POLE_HZ = 1e9;
  defparam model.analog.OTA_POLE_HZ = 1e9;

  // a disturbance on the detector while the loop is closed, which no trim cancels
  bit  disturb = 1'b0;
  real offset_base = 0.0;

  always @(rst or disturb or offset_base)
    offset = (disturb && rst === 1'b0) ? offset_base + 0.5 : offset_base;

  task automatic calibrate(input int k);
    offset_base = offset_for_code(k);
    disable_for(100.0);
    releases   = 0;
    done_rises = 0;
    restarts   = 0;
    found_code = -1;
    enable();
  endtask

  // codes found against the offset, both signs, both ends
  task automatic trim_codes();
    int codes [10] = '{4, 5, 11, 19, 27, 31, 36, 44, 52, 59};
    lo_frequency = 4e9;
    foreach (codes[index]) begin
      calibrate(codes[index]);
      #(DONE_NS + 50.0);
      check(found_code == codes[index],
            $sformatf("offset %0.2f mv: search found %0d, expected %0d", offset * 1e3, found_code, codes[index]));
      check(trim === 6'(codes[index]) && half === 1'b1, $sformatf("code %0d: trim %0d locked", codes[index], trim));
      check(done === 1'b1 && releases == 1, $sformatf("code %0d: done %b after %0d releases", codes[index], done, releases));
    end
  endtask

  // codes 0 to 3 and 60 to 63 fail calibration and restart the search
  task automatic trim_ends();
    int codes [8] = '{0, 1, 2, 3, 60, 61, 62, 63};
    lo_frequency = 4e9;
    foreach (codes[index]) begin
      calibrate(codes[index]);
      #1000;
      check(found_code == codes[index], $sformatf("offset for code %0d: search found %0d", codes[index], found_code));
      check(releases == 0 && done_rises == 0,
            $sformatf("code %0d: %0d releases, %0d done", codes[index], releases, done_rises));
      check(restarts >= 5, $sformatf("code %0d: %0d searches restarted in 1 us", codes[index], restarts));
    end
  endtask

  // release and done counted from the first edge that samples en, for two phases of en
  task automatic timing();
    lo_frequency = 4e9;
    calibrate(31);
    #(DONE_NS + 50.0);
    check_sequence_times("en 3 ns before an edge");
    check(release_time - en_rise_time > 132.99 && release_time - en_rise_time < 133.01,
          $sformatf("release %0.2f ns after en", release_time - en_rise_time));
    check(done_time - en_rise_time > 442.99 && done_time - en_rise_time < 443.01,
          $sformatf("done %0.2f ns after en", done_time - en_rise_time));

    offset_base = offset_for_code(31);
    disable_for(100.0);
    @(posedge clk);
    #0.5 en = 1'b1;
    #(DONE_NS + 10.0 + 50.0);
    check(release_time - en_rise_time > 139.49 && release_time - en_rise_time < 139.51,
          $sformatf("en 0.5 ns after an edge: release %0.2f ns after en", release_time - en_rise_time));
    check(done_time - en_rise_time > 449.49 && done_time - en_rise_time < 449.51,
          $sformatf("en 0.5 ns after an edge: done %0.2f ns after en", done_time - en_rise_time));
  endtask

  // a lock check that keeps failing restarts the calibration every RESTART_CYCLES
  task automatic restart_timeout();
    real last_release;
    lo_frequency = 4e9;
    disturb = 1'b1;
    calibrate(31);
    last_release = -1.0;
    repeat (3) begin
      @(negedge rst);
      if (last_release > 0.0)
        check($realtime - last_release > 1999.99 && $realtime - last_release < 2000.01,
              $sformatf("release %0.2f ns after the one before, expected 2000", $realtime - last_release));
      last_release = $realtime;
      @(posedge rst);
      $display("note %s: restart %0.1f ns after the release, vtune %0.3f v", case_name,
               $realtime - last_release, vtune);
      #0.1;
      check(idle_outputs(), "outputs idle at the restart");
      #30;
      check(vtune < 0.005, $sformatf("vtune %0.1f mv 30 ns after the restart", vtune * 1e3));
    end
    check(done_rises == 0, "done rose with the lock check failing");
    disturb = 1'b0;
  endtask

  // with no lo the pre-check fails and the search restarts every 12 cycles
  task automatic restart_no_lo();
    real last_restart;
    lo_frequency = 4e9;
    lo_amplitude = 0.0;
    calibrate(31);
    last_restart = -1.0;
    repeat (5) begin
      @(posedge cal);
      if (last_restart > 0.0)
        check($realtime - last_restart > 119.99 && $realtime - last_restart < 120.01,
              $sformatf("search restarted %0.2f ns after the one before, expected 120", $realtime - last_restart));
      last_restart = $realtime;
    end
    check(releases == 0 && done_rises == 0, "no release and no done with no lo");
    lo_amplitude = LO_NOMINAL;
  endtask

  // outputs in each half cycle from the first edge that samples en
  task automatic sequence_check();
    int k, code;
    real first_edge;
    bit [5:0] expected_trim;
    bit expected_az, expected_cal, expected_rst, expected_park, expected_half, expected_done;
    bit trim_known;
    lo_frequency = 4e9;
    code = 37;
    calibrate(code);
    first_edge = $realtime + 3.0;
    for (int cycle = 1; cycle <= 48; cycle++) begin
      for (int second = 0; second < 2; second++) begin
        #(first_edge + (cycle - 1) * 10.0 + (second ? 7.5 : 2.5) - $realtime);
        k = cycle;
        trim_known    = 1'b1;
        expected_trim = 6'd32;
        expected_half = 1'b0;
        expected_done = 1'b0;
        expected_cal  = 1'b1;
        expected_rst  = 1'b1;
        expected_park = 1'b1;
        expected_az   = 1'b1;
        if (k >= 4 && k <= 9) begin
          // trial of bit 9 - k: bits above as decided, the bit under trial set
          expected_az = !second ? 1'b1 : 1'b0;
          if (second)
            expected_trim = (6'(code) & ~((6'd1 << (10 - k)) - 6'd1)) | (6'd1 << (9 - k));
          else
            trim_known = 1'b0;
        end else if (k == 10) begin
          expected_half = 1'b1;
          expected_trim = 6'(code);
          trim_known    = second;
        end else if (k >= 11 && k <= 13) begin
          expected_half = 1'b1;
          expected_cal  = 1'b0;
          expected_trim = 6'(code - 2);
          expected_az   = (k == 12 && second) ? 1'b0 : 1'b1;
        end else if (k >= 14 && k <= 37) begin
          expected_half = 1'b1;
          expected_cal  = 1'b0;
          expected_rst  = 1'b0;
          expected_park = 1'b0;
          expected_az   = 1'b0;
          expected_trim = 6'(code);
        end else if (k >= 38 && k <= 41) begin
          expected_half = 1'b1;
          expected_cal  = 1'b0;
          expected_rst  = 1'b0;
          expected_az   = ((k == 39 || k == 40) && second) ? 1'b0 : 1'b1;
          expected_trim = (k == 38 || k == 39) ? 6'(code + 4) : (k == 40) ? 6'(code - 4) : 6'(code);
        end else if (k >= 42) begin
          // three cycles unparked before done
          expected_half = 1'b1;
          expected_cal  = 1'b0;
          expected_rst  = 1'b0;
          expected_park = 1'b0;
          expected_az   = 1'b0;
          expected_done = k >= 45;
          expected_trim = 6'(code);
        end
        check(half === expected_half && cal === expected_cal && rst === expected_rst && park === expected_park
              && az === expected_az && done === expected_done && (!trim_known || trim === expected_trim),
              $sformatf("cycle %0d %s half: trim %0d half %b cal %b rst %b park %b az %b done %b, expected trim %0d half %b cal %b rst %b park %b az %b done %b",
                        k, second ? "second" : "first", trim, half, cal, rst, park, az, done,
                        expected_trim, expected_half, expected_cal, expected_rst, expected_park, expected_az,
                        expected_done));
      end
    end

    // en low between edges idles every output at once, without a clock
    #2.5 en = 1'b0;
    #0.1;
    check(idle_outputs(), "outputs idle 0.1 ns after en falls");
  endtask

  initial begin
    en           = 1'b0;
    lo_frequency = 4e9;
    lo_amplitude = LO_NOMINAL;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no +case given");

    if ($test$plusargs("case=trim_codes"))
      trim_codes();
    else if ($test$plusargs("case=trim_ends"))
      trim_ends();
    else if ($test$plusargs("case=timing"))
      timing();
    else if ($test$plusargs("case=restart_timeout"))
      restart_timeout();
    else if ($test$plusargs("case=restart_no_lo"))
      restart_no_lo();
    else if ($test$plusargs("case=sequence"))
      sequence_check();
    else
      $fatal(1, "unknown case %s", case_name);

    check(!unknown_seen, "an output went unknown");
    $display("case %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
