// Sequencer testbench
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real Period          = 30517.578;  // ns, 32.768 kHz
  localparam real Pi              = 3.14159265358979;
  localparam real Rest            = 0.6;
  localparam real Threshold       = Rest - 0.004;
  localparam real Gain            = 100.0;
  localparam real TroughLobe      = 300000.0;   // ns
  localparam real PeakLobe        = 700000.0;   // ns
  localparam real Step            = 10.0;       // ns between updates of amp_out
  localparam int  SpikeSteps      = 100000;
  localparam real ComparatorDelay = 1000.0;     // ns
  localparam real PromptLimit     = 100.0;      // ns
  localparam real HoldTolerance   = 10e-6;      // V
  localparam real EdgeTolerance   = 1.0;        // ns
  localparam real Aim             = 2.0e6;      // ns
  localparam int  CaptureCycles   = 63;
  localparam int  BlankCycles     = 1024;
  localparam int  EventCycles     = 110;
  localparam int  CaseCount       = 18;
  localparam int  WatchdogCycles  = 6000;
  localparam int  MaxPulses       = 64;

  logic clk = 1'b0;
  logic rst_n;
  logic mode = 1'b1;
  logic cross_out = 1'b0;
  wire  boost, freeze, valid;

  sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .\cross (cross_out),
    .mode   (mode),
    .boost  (boost),
    .freeze (freeze),
    .valid  (valid)
  );

  // Run the clock
  int edges = 0;

  always #(Period / 2) clk = ~clk;
  always @(posedge clk) edges++;

  // Count checks and failures
  int checks = 0, failures = 0;
  int cases_started = 0, cases_done = 0, pulses_due = 0;
  string case_name = "start";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (%.3f us)", case_name, what, $realtime / 1000.0);
    end
  endtask

  // Model the amplifier output
  // Spikes add into spike_sum, and level carries a held or chattering input.
  real level = 0.0, spike_sum = 0.0, amp_out = Rest;
  int  spikes_playing = 0;
  logic below = 1'b0;

  function automatic real spike_shape(input real at, input real amplitude);
    if (at < 0.0 || at >= TroughLobe + PeakLobe) return 0.0;
    if (at < TroughLobe) return -0.6 * amplitude * Gain * $sin(Pi * at / TroughLobe);
    return 0.4 * amplitude * Gain * $sin(Pi * (at - TroughLobe) / PeakLobe);
  endfunction

  task refresh;
    amp_out = Rest + level + spike_sum;
    below = amp_out < Threshold;
    follow_holds;
    follow_reference;
  endtask

  task set_level(input real value);
    level = value;
    refresh;
  endtask

  task automatic play_spike(input real amplitude);
    real part, last;
    last = 0.0;
    spikes_playing++;
    for (int n = 0; n < SpikeSteps; n++) begin
      part = spike_shape(n * Step, amplitude);
      spike_sum += part - last;
      last = part;
      refresh;
      #(Step);
    end

    // Return to rest exactly once no spike plays
    spikes_playing--;
    spike_sum = spikes_playing == 0 ? 0.0 : spike_sum - last;
    refresh;
  endtask

  // Find when cross rises after a spike starts at rest
  function automatic real crossing_offset(input real amplitude);
    for (int n = 0; n < SpikeSteps; n++)
      if (Rest + spike_shape(n * Step, amplitude) < Threshold) return n * Step + ComparatorDelay;
    $display("FAIL %s: a spike of %.0f uV never crosses", case_name, amplitude * 1e6);
    $finish;
  endfunction

  // Start a spike so that cross rises at the given time
  // A static process forks the player, because Icarus 12 aborts on a fork
  // that detaches from an automatic task.
  real  request_start = 0.0, request_amplitude = 0.0;
  event spike_requested;

  task launch_spike(input real amplitude, input real cross_at);
    request_start = cross_at - crossing_offset(amplitude);
    request_amplitude = amplitude;
    if (request_start < $realtime) begin
      $display("FAIL %s: a spike launched %.3f ns too late", case_name, $realtime - request_start);
      $finish;
    end
    -> spike_requested;
  endtask

  always @(spike_requested)
    fork
      play_spike_at(request_start, request_amplitude);
    join_none

  task automatic play_spike_at(input real start, input real amplitude);
    #(start - $realtime);
    play_spike(amplitude);
  endtask

  // Model the comparator
  // A transport delay keeps pulses shorter than the delay itself.
  always @(below) cross_out <= #(ComparatorDelay) below;

  // Model the peak and trough holds
  real peak = Rest, trough = Rest;

  task follow_holds;
    if (freeze !== 1'b1) begin
      if (boost === 1'b1) begin
        peak   = amp_out;
        trough = amp_out;
      end else begin
        if (amp_out > peak) peak = amp_out;
        if (amp_out < trough) trough = amp_out;
      end
    end
  endtask

  always @(boost or freeze) follow_holds;

  // Add up the time boost is high
  // Zero-width glitches of the gate-level netlist add no time.
  real boost_since = 0.0, boost_high_total = 0.0;
  logic boost_state = 1'bx;

  always @(boost) begin
    if (boost_state === 1'b1) boost_high_total += $realtime - boost_since;
    boost_state = boost;
    boost_since = $realtime;
  end

  function automatic real boost_high_time();
    return boost_high_total + (boost_state === 1'b1 ? $realtime - boost_since : 0.0);
  endfunction

  // Add up the time freeze differs from valid
  real match_since = 0.0, mismatch_total = 0.0;
  bit  matched = 1'b1;

  always @(freeze or valid) begin
    if (!matched) mismatch_total += $realtime - match_since;
    matched = freeze === valid;
    match_since = $realtime;
  end

  function automatic real mismatch_time();
    return mismatch_total + (matched ? 0.0 : $realtime - match_since);
  endfunction

  // Follow the reference extremes of amp_out
  // They start at an armed crossing of cross, or at the end of RESET when a
  // restart is due, and end at valid.
  bit  reference_armed = 1'b0, restart_armed = 1'b0, reference_running = 1'b0;
  bit  restart_straight = 1'b1;
  real restart_crossing = 0.0;
  real reference_start = 0.0, reference_peak = Rest, reference_trough = Rest;
  real reference_boost_high = 0.0;

  task start_reference;
    reference_running    = 1'b1;
    reference_start      = $realtime;
    reference_peak       = amp_out;
    reference_trough     = amp_out;
    reference_boost_high = boost_high_time();
  endtask

  task follow_reference;
    if (reference_running) begin
      if (amp_out > reference_peak) reference_peak = amp_out;
      if (amp_out < reference_trough) reference_trough = amp_out;
    end
  endtask

  // Record armed crossings
  int  crossings = 0;
  logic crossing_boost_before [MaxPulses];
  logic crossing_boost_after [MaxPulses];
  real crossing_delay [MaxPulses];

  always @(posedge below)
    if (reference_armed && crossings < MaxPulses) crossing_boost_before[crossings] = boost;

  always @(posedge cross_out)
    if (reference_armed && crossings < MaxPulses) begin
      reference_armed = 1'b0;
      start_reference;
      crossings++;
      fork
        watch_prompt(crossings - 1);
      join_none
    end

  task automatic watch_prompt(input int index);
    real high_before;
    high_before = boost_high_time();
    #(PromptLimit);
    crossing_boost_after[index] = boost;
    crossing_delay[index] = boost_high_time() - high_before;
  endtask

  // Record valid pulses
  int  pulses = 0;
  real pulse_rise [MaxPulses], pulse_fall [MaxPulses], pulse_window [MaxPulses];
  real pulse_peak_error [MaxPulses], pulse_trough_error [MaxPulses];
  real pulse_boost_high [MaxPulses], pulse_reset_boost [MaxPulses];
  bit  pulse_held [MaxPulses];
  logic pulse_boost_after [MaxPulses];

  always @(posedge valid) begin : record_rise
    int index;
    index = pulses;
    pulses++;
    if (index < MaxPulses) begin
      pulse_rise[index]        = $realtime;
      pulse_fall[index]        = -1.0;
      pulse_reset_boost[index] = -1.0;
      pulse_boost_after[index] = 1'bx;
      pulse_held[index]        = 1'b0;
      if (reference_running) begin
        pulse_window[index]       = $realtime - reference_start;
        pulse_peak_error[index]   = peak - reference_peak;
        pulse_trough_error[index] = trough - reference_trough;
        pulse_boost_high[index]   = boost_high_time() - reference_boost_high;
      end else begin
        pulse_window[index]       = -1.0;
        pulse_peak_error[index]   = 1.0;
        pulse_trough_error[index] = 1.0;
        pulse_boost_high[index]   = -1.0;
      end
      fork
        watch_freeze(index);
      join_none
    end
    reference_running = 1'b0;
  end

  always @(negedge valid)
    if (pulses > 0 && pulses <= MaxPulses && pulse_fall[pulses - 1] < 0.0) begin
      pulse_fall[pulses - 1] = $realtime;
      fork
        watch_reset(pulses - 1);
      join_none
    end

  // Check that the holds stay still until just before valid falls
  task automatic watch_freeze(input int index);
    real held_peak, held_trough;
    held_peak   = peak;
    held_trough = trough;
    #(Period - 100.0);
    pulse_held[index] = peak == held_peak && trough == held_trough;
  endtask

  // Measure RESET's boost and start a due restart at its end
  task automatic watch_reset(input int index);
    real high_before;
    high_before = boost_high_time();
    #(4 * Period);
    pulse_reset_boost[index] = boost_high_time() - high_before;
    if (restart_armed) begin
      restart_armed = 1'b0;
      start_reference;
    end
    #1.0;
    pulse_boost_after[index] = boost;
  endtask

  // Open and close a case
  int  case_pulses = 0, case_crossings = 0;
  int  case_failures = 0;
  real case_mismatch = 0.0;

  task automatic begin_case(input string name);
    case_name      = name;
    case_pulses    = pulses;
    case_crossings = crossings;
    case_failures  = failures;
    case_mismatch  = mismatch_time();
    cases_started++;
    $display("case %0d of %0d, %s: running", cases_started, CaseCount, name);
  endtask

  task automatic end_case(input int expected_pulses);
    check(pulses - case_pulses == expected_pulses,
          $sformatf("%0d valid pulses, expected %0d", pulses - case_pulses, expected_pulses));
    check(mismatch_time() - case_mismatch == 0.0,
          $sformatf("freeze differs from valid for %.3f ns", mismatch_time() - case_mismatch));
    pulses_due += expected_pulses;
    cases_done++;
    if (failures == case_failures) $display("case %s: pass", case_name);
    else $display("case %s: FAIL, %0d failed checks", case_name, failures - case_failures);
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Check boost around an armed crossing
  task automatic check_crossing(input int number);
    int index;
    index = case_crossings + number;
    if (index >= crossings) begin
      check(1'b0, $sformatf("crossing %0d never reached cross", number));
      check(1'b0, $sformatf("crossing %0d has no boost to check", number));
    end else begin
      check(crossing_boost_before[index] === 1'b1,
            $sformatf("boost is %b before crossing %0d", crossing_boost_before[index], number));
      check(crossing_boost_after[index] === 1'b0 && crossing_delay[index] < PromptLimit,
            $sformatf("boost is %b %.0f ns after crossing %0d", crossing_boost_after[index], PromptLimit,
                      number));
    end
  endtask

  // Check one valid pulse of the case
  // A restarted event takes its holds' reference from the end of RESET.
  task automatic check_event(input int number, input bit restarted, input logic boost_after);
    int  index;
    real width;
    index = case_pulses + number;

    // Fail every check of a missing pulse
    if (index >= pulses || index >= MaxPulses) begin
      repeat (8) check(1'b0, $sformatf("valid pulse %0d missing", number));
    end else begin
      width = pulse_fall[index] - pulse_rise[index];
      check(width > Period - EdgeTolerance && width < Period + EdgeTolerance,
            $sformatf("valid pulse %0d lasts %.3f ns", number, width));
      check(pulse_held[index], $sformatf("holds moved while frozen at valid pulse %0d", number));
      check(pulse_reset_boost[index] > 4 * Period - 0.001 && pulse_reset_boost[index] < 4 * Period + 0.001,
            $sformatf("boost high for %.3f us of RESET after valid pulse %0d, not 4 periods",
                      pulse_reset_boost[index] / 1000.0, number));
      check(pulse_boost_after[index] === boost_after,
            $sformatf("boost is %b after RESET of valid pulse %0d, expected %b", pulse_boost_after[index],
                      number, boost_after));
      check_window(number, index, restarted);
    end
  endtask

  // Check the holds and timing of a pulse against its reference
  task automatic check_window(input int number, input int index, input bit restarted);
    real window;
    window = pulse_window[index];

    // Fail every check of a pulse that nothing started
    if (window < 0.0) begin
      repeat (4) check(1'b0, $sformatf("valid pulse %0d rose with no crossing or restart due", number));
    end else begin
      check(pulse_peak_error[index] <= HoldTolerance && pulse_peak_error[index] >= -HoldTolerance,
            $sformatf("held peak off by %.3f mV at valid pulse %0d", pulse_peak_error[index] * 1e3, number));
      check(pulse_trough_error[index] <= HoldTolerance && pulse_trough_error[index] >= -HoldTolerance,
            $sformatf("held trough off by %.3f mV at valid pulse %0d", pulse_trough_error[index] * 1e3,
                      number));
      if (restarted && restart_straight)
        check(window > CaptureCycles * Period - EdgeTolerance && window < CaptureCycles * Period + EdgeTolerance,
              $sformatf("valid pulse %0d rises %.3f us after the end of RESET, not %0d periods", number,
                        window / 1000.0, CaptureCycles));
      else if (restarted)
        check(pulse_rise[index] - restart_crossing > 65 * Period - EdgeTolerance
              && pulse_rise[index] - restart_crossing < 66 * Period + EdgeTolerance,
              $sformatf("window of valid pulse %0d is %.3f us from its crossing, not 65 to 66 periods", number,
                        (pulse_rise[index] - restart_crossing) / 1000.0));
      else
        check(window > 65 * Period - EdgeTolerance && window < 66 * Period + EdgeTolerance,
              $sformatf("window of valid pulse %0d is %.3f us, not 65 to 66 periods", number,
                        window / 1000.0));
      check(pulse_boost_high[index] == 0.0,
            $sformatf("boost high for %.3f ns inside the window of valid pulse %0d", pulse_boost_high[index],
                      number));
    end
  endtask

  // Cross in IDLE
  task automatic idle_crossing;
    begin_case("idle_crossing");
    @(posedge clk);
    reference_armed = 1'b1;
    launch_spike(800e-6, $realtime + 2 * Period + 0.4 * Period);
    wait_cycles(EventCycles);
    check_crossing(0);
    check_event(0, 1'b0, 1'b1);
    if (crossings > case_crossings && pulses > case_pulses)
      $display("case %s: boost fell %.3f ns after cross, window %.6f ms", case_name,
               crossing_delay[case_crossings], pulse_window[case_pulses] / 1e6);
    end_case(1);
  endtask

  // Cross for 5 us between two clock edges
  task automatic short_crossing;
    begin_case("short_crossing");
    @(posedge clk);
    reference_armed = 1'b1;
    #(9000.0);
    set_level(-0.005);
    #(5000.0);
    set_level(0.0);
    wait_cycles(EventCycles);
    check_crossing(0);
    check_event(0, 1'b0, 1'b1);
    end_case(1);
  endtask

  // Cross again during VALID or RESET
  // The second crossing comes the given number of periods after valid rises
  // (VALID lasts one period, RESET four). Its holds start at the end of RESET.
  // A crossing that the synchroniser passes on before RESET ends starts
  // CAPTURE straight away, and its window ends 63 periods later. One in the
  // last two cycles of RESET arrives after RESET has ended, so the latch keeps
  // boost off through one or two cycles of IDLE and the window ends 65 to 66
  // periods after the crossing, as from IDLE.
  task automatic restart_case(input string name, input real after_valid, input bit straight);
    begin_case(name);
    @(posedge clk);
    reference_armed = 1'b1;
    launch_spike(800e-6, $realtime + 2 * Period + 0.5 * Period);

    // Wait for the first valid, at most one event long
    repeat (EventCycles) if (pulses == case_pulses) begin
      @(posedge clk);
      #1.0;
    end
    if (pulses > case_pulses && case_pulses < MaxPulses) begin
      restart_armed    = 1'b1;
      restart_straight = straight;
      restart_crossing = pulse_rise[case_pulses] + after_valid * Period;
      launch_spike(800e-6, restart_crossing);
    end
    wait_cycles(EventCycles + 40);
    check_crossing(0);
    check_event(0, 1'b0, 1'b0);
    check_event(1, 1'b1, 1'b1);
    end_case(2);
  endtask

  // Hold cross high from a spike's tail through RESET
  // From the spike's trough on, an offset keeps amp_out under the threshold
  // for 3 ms, past the 2.17 ms of dead time.
  task automatic held_cross;
    begin_case("held_cross");
    @(posedge clk);
    reference_armed = 1'b1;
    launch_spike(150e-6, $realtime + 2 * Period + 0.2 * Period);
    @(posedge cross_out);
    #(100000.0);
    set_level(-0.012);
    #(3.0e6);
    set_level(0.0);
    #(1.0e6);

    // Cross again after the release
    @(posedge clk);
    reference_armed = 1'b1;
    launch_spike(150e-6, $realtime + 2 * Period + 0.2 * Period);
    wait_cycles(EventCycles);
    check_crossing(0);
    check_crossing(1);
    check_event(0, 1'b0, 1'b0);
    check_event(1, 1'b0, 1'b1);
    end_case(2);
  endtask

  // Chatter near the threshold
  task automatic chatter;
    begin_case("chatter");
    @(posedge clk);
    reference_armed = 1'b1;
    #(5000.0);
    repeat (6) begin
      set_level(-0.0045);
      #(2000.0);
      set_level(-0.003);
      #(5000.0);
    end
    set_level(0.0);
    wait_cycles(EventCycles);
    check_crossing(0);
    check_event(0, 1'b0, 1'b1);
    end_case(1);
  endtask

  // Change mode and time the blanking
  // A spike during the blanking must start no event, and cross held high
  // across its end drops boost exactly when IDLE returns, which times it.
  task automatic mode_case(input string name, input logic new_mode);
    real changed_at, high_at_change, edge_at, high_at_edge;
    int  first_edge, blank_cycles;
    bit  found;

    begin_case(name);
    @(posedge clk);
    #(Period / 2);
    mode = new_mode;
    changed_at = $realtime;
    high_at_change = boost_high_time();
    first_edge = edges;

    // Cross during the blanking
    wait_cycles(100);
    launch_spike(800e-6, $realtime + 0.5 * Period);
    wait_cycles(900);
    set_level(-0.02);

    // Find the edge where boost falls
    found = 1'b0;
    blank_cycles = -1;
    repeat (100) if (!found) begin
      @(posedge clk);
      edge_at = $realtime;
      high_at_edge = boost_high_time();
      #1.0;
      if (boost === 1'b0) begin
        found = 1'b1;
        blank_cycles = edges - first_edge - 3;
      end
    end
    if (found)
      check(high_at_edge - high_at_change > edge_at - changed_at - 0.001,
            $sformatf("boost low for %.3f ns of the blanking", edge_at - changed_at - high_at_edge
                      + high_at_change));
    else
      check(1'b0, "boost never falls at the end of the blanking");
    check(blank_cycles == BlankCycles, $sformatf("blanking lasts %0d cycles", blank_cycles));
    $display("case %s: blanking %0d cycles", case_name, blank_cycles);

    // Release cross, then a spike after the blanking
    wait_cycles(10);
    set_level(0.0);
    wait_cycles(10);
    check(pulses == case_pulses, $sformatf("%0d valid pulses during the blanking", pulses - case_pulses));
    reference_armed = 1'b1;
    launch_spike(150e-6, $realtime + 2 * Period + 0.6 * Period);
    wait_cycles(EventCycles);
    check_crossing(0);
    check_event(0, 1'b0, 1'b1);
    end_case(1);
  endtask

  // Reset in the middle of CAPTURE
  // The new spike crosses in the first cycle after the reset synchroniser
  // releases, where a spurious change of mode would blank it.
  task automatic reset_in_capture;
    begin_case("reset_in_capture");
    @(posedge clk);
    reference_armed = 1'b1;
    launch_spike(800e-6, $realtime + 2 * Period + 0.5 * Period);
    @(posedge cross_out);
    wait_cycles(30);
    #(Period / 3);
    rst_n = 1'b0;
    reference_running = 1'b0;
    #1.0;
    check(boost === 1'b1, $sformatf("boost is %b in reset", boost));
    check(freeze === 1'b0, $sformatf("freeze is %b in reset", freeze));
    check(valid === 1'b0, $sformatf("valid is %b in reset", valid));
    wait_cycles(3);
    @(negedge clk);
    rst_n = 1'b1;
    wait_cycles(1);
    reference_armed = 1'b1;
    launch_spike(800e-6, $realtime + Period + 0.3 * Period);
    wait_cycles(EventCycles);
    check_crossing(0);
    check_event(0, 1'b0, 1'b1);
    end_case(1);
  endtask

  // Time the window at eight phases of the crossing
  // Whole-period counting ends the window 65 periods after the first edge
  // that follows the crossing, so a crossing in the last 1.1 us before an
  // edge ends it up to 1.1 us short of the half-period aim. The phases here
  // lie 1.9 us or more before the edge.
  task automatic window_phase(input int phase);
    real before_edge, next_edge;
    begin_case($sformatf("window_phase%0d", phase));
    @(posedge clk);
    next_edge = $realtime + 3 * Period;
    reference_armed = 1'b1;
    launch_spike(150e-6, next_edge - (phase + 0.5) / 8.0 * Period);
    wait_cycles(EventCycles);
    check_crossing(0);
    check_event(0, 1'b0, 1'b1);
    if (pulses > case_pulses && case_pulses < MaxPulses && pulse_window[case_pulses] >= 0.0) begin
      before_edge = next_edge - pulse_rise[case_pulses] + pulse_window[case_pulses];
      check(pulse_window[case_pulses] > Aim - Period / 2 && pulse_window[case_pulses] < Aim + Period / 2,
            $sformatf("window %.6f ms misses 2.0 ms by more than half a period",
                      pulse_window[case_pulses] / 1e6));
      $display("window phase %0d: crossing %.3f us before the edge, window %.6f ms", phase,
               before_edge / 1000.0, pulse_window[case_pulses] / 1e6);
    end else begin
      check(1'b0, "no window to time");
      $display("window phase %0d: no window", phase);
    end
    end_case(1);
  endtask

  // Print the summary
  task finish_bench;
    check(cases_done == CaseCount, $sformatf("bench stopped after %0d of %0d cases", cases_done, CaseCount));
    check(pulses == pulses_due, $sformatf("%0d valid pulses in all, expected %0d", pulses, pulses_due));
    $display("summary: failures = %0d, checks = %0d, cases = %0d of %0d", failures, checks, cases_done,
             CaseCount);
    $finish;
  endtask

  // Stop a bench that hangs
  initial begin
    repeat (WatchdogCycles) @(posedge clk);
    case_name = "watchdog";
    check(1'b0, $sformatf("bench still running after %0d cycles", WatchdogCycles));
    finish_bench;
  end

  // Run the cases
  // Reset is driven from X at time 0, after every process has started, so
  // that it asserts with an edge. The crossing latch clears only on an edge
  // of its clear, and a reset that is low from the start without one leaves
  // it and boost unknown until the first crossing.
  initial begin
    $display("sequencer_tb: %0d cases", CaseCount);
    #0 rst_n = 1'b0;
    wait_cycles(4);
    @(negedge clk);
    rst_n = 1'b1;
    wait_cycles(8);

    idle_crossing;
    short_crossing;
    restart_case("crossing_in_valid", 0.5, 1'b1);
    restart_case("crossing_in_reset_early", 1.5, 1'b1);
    restart_case("crossing_in_reset_late", 3.5, 1'b0);
    held_cross;
    chatter;
    mode_case("mode_to_lfp", 1'b0);
    mode_case("mode_to_spike", 1'b1);
    reset_in_capture;
    for (int phase = 0; phase < 8; phase++) window_phase(phase);

    finish_bench;
  end

endmodule
