// Self-checking testbench of the beam sequencer driving the receive-chain model.
`timescale 1ns / 1ps

module sequencer_bench #(
    parameter FOLDER = "."  // model parameters of one corner
);

  `include "beam_table.svh"

  localparam real PERIOD_NS = 10.0;
  localparam real SETTLE_NS = 2.0;  // outputs are read this long after each rising edge
  localparam int WAKE_CYCLES = 4;
  localparam real WAKE_NS = 13.0;  // LNA wake budget
  localparam real SLEEP_ISOLATION_DB = 69.0;
  localparam int DWELL_MIN = 2;
  localparam int STATES = 8;
  localparam real GAIN_TOLERANCE_DB = 0.001;
  localparam real PI = 3.14159265358979;

  // CLOCK AND INPUTS
  // Inputs change on the falling edge, half a period away from the edge that samples them.
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [7:0] dwell = 8'd2;

  always #(PERIOD_NS / 2) clk = ~clk;

  // SEQUENCER
  logic [3:0] flip;
  logic [19:0] code;
  logic lna_en, sample, busy;
  logic [2:0] beam;

  beam_sequencer sequencer (
      .clk   (clk),
      .rst_n (rst_n),
      .start (start),
      .dwell (dwell),
      .flip  (flip),
      .code  (code),
      .lna_en(lna_en),
      .beam  (beam),
      .sample(sample),
      .busy  (busy)
  );

  // MODELS
  // The second model holds the table's controls with its LNA always on, and gives the gain that each
  // window must show.
  real theta_deg = 0.0;
  real frequency_hz = 12.0e9;
  real gain_db, table_gain_db;
  logic awake, table_awake;
  logic [3:0] table_flip = '0;
  logic [19:0] table_code = '0;
  logic table_enable = 1'b0;

  pewsteer_model #(
      .FOLDER(FOLDER),
      .WAKE_NS(WAKE_NS),
      .SLEEP_ISOLATION_DB(SLEEP_ISOLATION_DB)
  ) model (
      .flip        (flip),
      .code        (code),
      .lna_en      (lna_en),
      .theta_deg   (theta_deg),
      .frequency_hz(frequency_hz),
      .gain_db     (gain_db),
      .awake       (awake)
  );

  pewsteer_model #(
      .FOLDER(FOLDER),
      .WAKE_NS(WAKE_NS),
      .SLEEP_ISOLATION_DB(SLEEP_ISOLATION_DB)
  ) reference (
      .flip        (table_flip),
      .code        (table_code),
      .lna_en      (table_enable),
      .theta_deg   (theta_deg),
      .frequency_hz(frequency_hz),
      .gain_db     (table_gain_db),
      .awake       (table_awake)
  );

  function automatic real state_angle(input int state);
    return $asin((2.0 * state - 7.0) / 7.0 * $sin(PI / 4.0)) * 180.0 / PI;
  endfunction

  // CHECKS
  int checks = 0;
  int failures = 0;
  string scenario = "power-up";

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0.1f ns, %s: %s", $realtime, scenario, message);
    end
  endtask

  // EXPECTED OUTPUTS
  // The stimulus declares each burst that the sequencer must take, by the rising edge that samples its
  // start and the dwell that counts. Before that edge and after the burst, lna_en, sample and busy are
  // low. The controls and beam must be low from reset to the first state; between bursts they are free.
  int cycle = 0;  // rising edges so far
  int burst_edge = -1;  // none since reset
  int burst_dwell = DWELL_MIN;
  bit controls_low = 1'b1;
  bit scoreboard_on = 1'b0;
  realtime last_edge = -1.0;
  realtime last_reset = -1.0;

  localparam int SIGNALS = 6;
  int compared = 0;
  int mismatches[SIGNALS];
  realtime first_time[SIGNALS];
  logic [19:0] first_read[SIGNALS];
  logic [19:0] first_expected[SIGNALS];
  int off_edge = 0;
  realtime first_off_edge;

  function automatic string signal_name(input int index);
    case (index)
      0: return "flip";
      1: return "code";
      2: return "beam";
      3: return "lna_en";
      4: return "sample";
      default: return "busy";
    endcase
  endfunction

  function automatic int end_edge();
    return burst_edge + WAKE_CYCLES + STATES * burst_dwell;
  endfunction

  task automatic compare(input int index, input logic [19:0] read, input logic [19:0] expected);
    if (read !== expected) begin
      if (mismatches[index] == 0) begin
        first_time[index] = $realtime;
        first_read[index] = read;
        first_expected[index] = expected;
      end
      mismatches[index]++;
    end
  endtask

  task automatic compare_outputs();
    int offset, state;
    logic [3:0] want_flip;
    logic [19:0] want_code;
    logic [2:0] want_beam;
    logic want_enable, want_sample;
    bit controls_known;

    want_flip = '0;
    want_code = '0;
    want_beam = '0;
    want_enable = 1'b0;
    want_sample = 1'b0;
    controls_known = controls_low;
    offset = cycle - burst_edge;
    if (burst_edge >= 0 && offset >= 0 && cycle < end_edge()) begin
      want_enable = 1'b1;
      if (offset >= WAKE_CYCLES) begin
        state = (offset - WAKE_CYCLES) / burst_dwell;
        want_flip = BEAM_FLIP[4*state+:4];
        want_code = BEAM_CODE[20*state+:20];
        want_beam = 3'(state);
        want_sample = ((offset - WAKE_CYCLES) % burst_dwell) != 0;
        controls_low = 1'b0;
        controls_known = 1'b1;
      end
    end

    compared++;
    if (controls_known) begin
      compare(0, 20'(flip), 20'(want_flip));
      compare(1, code, want_code);
      compare(2, 20'(beam), 20'(want_beam));
    end
    compare(3, 20'(lna_en), 20'(want_enable));
    compare(4, 20'(sample), 20'(want_sample));
    compare(5, 20'(busy), 20'(want_enable));
  endtask

  always @(posedge clk) begin
    last_edge = $realtime;
    cycle++;
    #(SETTLE_NS);
    if (scoreboard_on) compare_outputs();
  end

  // Every output changes on a rising edge, or at once when reset is asserted.
  always @(negedge rst_n) last_reset = $realtime;

  always @(flip, code, beam, lna_en, sample, busy) begin
    if (scoreboard_on && $realtime != last_edge && $realtime != last_reset) begin
      if (off_edge == 0) first_off_edge = $realtime;
      off_edge++;
    end
  end

  task automatic close_scenario();
    if (compared > 0) begin
      for (int index = 0; index < SIGNALS; index++) begin
        check(mismatches[index] == 0, $sformatf(
              "%s differed from the expected sequence on %0d of %0d cycles, first at %0.1f ns (read 'h%0h, expected 'h%0h)",
              signal_name(index), mismatches[index], compared, first_time[index], first_read[index],
              first_expected[index]));
        mismatches[index] = 0;
      end
      check(off_edge == 0, $sformatf("outputs changed %0d times away from a rising edge, first at %0.1f ns",
                                     off_edge, first_off_edge));
    end
    compared = 0;
    off_edge = 0;
  endtask

  task automatic begin_scenario(input string name);
    close_scenario();
    scenario = name;
  endtask

  // WAKE LEAD
  realtime enable_rise;
  bit lead_open = 1'b0;

  always @(posedge lna_en) begin
    enable_rise = $realtime;
    lead_open   = 1'b1;
  end

  always @(flip, code) begin
    if (lead_open && rst_n === 1'b1) begin
      realtime lead;
      lead = $realtime - enable_rise;
      check($abs(lead - WAKE_CYCLES * PERIOD_NS) < 0.01, $sformatf(
            "lna_en led the first state by %0.1f ns, not %0d cycles", lead, WAKE_CYCLES));
      check(lead >= 3.0 * WAKE_NS, $sformatf(
            "lna_en led the first state by %0.1f ns, under three times the %0.1f ns wake budget", lead, WAKE_NS));
    end
    lead_open = 1'b0;
  end

  always @(negedge lna_en) begin
    if (lead_open && rst_n === 1'b1) check(1'b0, "lna_en fell before any state was applied");
    lead_open = 1'b0;
  end

  // SAMPLE WINDOWS
  int windows = 0;  // since the declared start

  always @(posedge sample) begin : window
    int state;
    state = windows;
    windows++;
    if (state >= STATES) begin
      check(1'b0, $sformatf("sample window %0d opened in a burst of %0d states", state + 1, STATES));
    end else begin
      theta_deg  = state_angle(state);
      table_flip = BEAM_FLIP[4*state+:4];
      table_code = BEAM_CODE[20*state+:20];
      #1;
      check(awake === 1'b1, $sformatf("the model is not awake in the sample window of state %0d", state));
      check($abs(gain_db - table_gain_db) <= GAIN_TOLERANCE_DB, $sformatf(
            "gain toward state %0d (%0.1f deg) is %0.3f dB, the table's is %0.3f dB", state, theta_deg,
            gain_db, table_gain_db));
      check(gain_db > table_gain_db - SLEEP_ISOLATION_DB / 2.0, $sformatf(
            "gain toward state %0d is %0.3f dB, near the sleep gain of %0.3f dB", state, gain_db,
            table_gain_db - SLEEP_ISOLATION_DB));
    end
  end

  always @(negedge awake) if (sample === 1'b1) check(1'b0, "the model fell asleep inside a sample window");

  // STIMULUS
  // Every task starts and ends on a falling edge of the clock.
  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic wait_for_edge(input int edge_number);
    while (cycle < edge_number) @(negedge clk);
  endtask

  task automatic reset_sequencer(input int cycles);
    rst_n = 1'b0;
    scoreboard_on = 1'b1;
    burst_edge = -1;
    controls_low = 1'b1;
    windows = 0;
    #1;
    check({flip, code, beam, lna_en, sample, busy} === '0, $sformatf(
          "outputs not all low 1 ns after reset was asserted (flip 'h%0h, code 'h%0h, beam %0d, lna_en %b, sample %b, busy %b)",
          flip, code, beam, lna_en, sample, busy));
    repeat (cycles) @(negedge clk);
    rst_n = 1'b1;
    idle(4);
  endtask

  task automatic start_burst(input int value);
    dwell = 8'(value);
    start = 1'b1;
    burst_edge = cycle + 1;
    burst_dwell = value < DWELL_MIN ? DWELL_MIN : value;
    windows = 0;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic pulse_start(input int cycles);
    start = 1'b1;
    idle(cycles);
    start = 1'b0;
  endtask

  task automatic finish_burst();
    wait_for_edge(end_edge());
    check(windows == STATES, $sformatf("the burst had %0d sample windows, not %0d", windows, STATES));
    check(awake === 1'b0, "the model is still awake after the burst");
  endtask

  task automatic plain_burst(input int value);
    start_burst(value);
    finish_burst();
    idle(3);
  endtask

  // SCENARIOS
  initial begin
    #1 table_enable = 1'b1;
    @(negedge clk);

    begin_scenario("reset at power-up");
    reset_sequencer(3);
    wait (table_awake === 1'b1);
    @(negedge clk);

    begin_scenario("dwell 2");
    plain_burst(2);
    begin_scenario("dwell 0");
    plain_burst(0);
    begin_scenario("dwell 1");
    plain_burst(1);
    begin_scenario("dwell 255");
    plain_burst(255);

    begin_scenario("dwell 7, changed during the burst");
    start_burst(7);
    dwell = 8'd1;
    wait_for_edge(burst_edge + WAKE_CYCLES + 2 * 7 + 3);
    dwell = 8'd200;
    wait_for_edge(burst_edge + WAKE_CYCLES + 6 * 7);
    dwell = 8'd0;
    finish_burst();
    idle(3);

    // A start in the last cycle is sampled on the edge where busy falls, still inside the burst.
    begin_scenario("start during a burst");
    start_burst(3);
    pulse_start(1);
    wait_for_edge(burst_edge + WAKE_CYCLES + 2 * 3 + 1);
    pulse_start(1);
    wait_for_edge(burst_edge + WAKE_CYCLES + 4 * 3 + 1);
    pulse_start(5);
    wait_for_edge(end_edge() - 1);
    pulse_start(1);
    finish_burst();
    idle(6);

    begin_scenario("start on the cycle where busy falls");
    start_burst(2);
    finish_burst();
    check(busy === 1'b0, "busy is still high after the last state");
    start_burst(4);
    finish_burst();
    idle(3);

    begin_scenario("reset in the middle of a state");
    start_burst(6);
    wait_for_edge(burst_edge + WAKE_CYCLES + 3 * 6 + 2);
    reset_sequencer(2);
    plain_burst(2);

    begin_scenario("reset during the wake");
    start_burst(5);
    idle(2);
    reset_sequencer(2);
    plain_burst(3);

    close_scenario();
    $display("DONE %0d checks %0d failures", checks, failures);
    $finish(0);
  end

  initial begin
    #1ms;
    $fatal(1, "sequencer_bench: time-out");
  end

endmodule
