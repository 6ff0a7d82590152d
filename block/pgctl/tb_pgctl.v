`timescale 1ns / 1ps

module tb_pgctl;
  localparam real PERIOD = 20.0;

  // edge S samples SLEEP_REQ, S+1 drives sleep, the trickle chain and the region clear, u_mainsync takes
  // trickle_off to the main chain on S+3, and u_acksync takes main_off to SLEEP_ACK on S+5
  localparam ACK_LATENCY = 5;

  // u_mainsync
  localparam MAIN_EDGES = 2;

  // u_swrst_0 then u_swrst_1, from the edge that raises AWAKE
  localparam RELEASE_EDGES = 2;

  // edges of the power-up record after the clock starts
  localparam POWERUP_EDGES = 8;

  // longest wait for SLEEP_ACK in a full sleep or wake
  localparam HANDSHAKE_EDGES = 2 * ACK_LATENCY;

  // moves of a full sleep and wake after S, the edge that first samples the request
  localparam string FULL_SLEEP = "sleep r1 f7, swclr_b f1 r7, SLEEP_ACK r5 f11, sw_rst_b f1 r13, DOUT none, windows 3-7";

  localparam [23:0] PATTERN = 24'h9e3a71;

  reg CLK = 1'b0;
  reg RESET_B = 1'b1;
  reg SLEEP_REQ = 1'b0;
  reg DIN = 1'b0;
  wire SLEEP_ACK;
  wire DOUT;
  wire AWAKE;
  wire READY;
  wire REV0;

  pgctl dut (.CLK(CLK), .RESET_B(RESET_B), .SLEEP_REQ(SLEEP_REQ), .SLEEP_ACK(SLEEP_ACK), .DIN(DIN), .DOUT(DOUT),
             .AWAKE(AWAKE), .READY(READY), .REV0(REV0));

  // internal nets, taken at the header pins so that a rewired chain is seen as it is
  wire rst_b = dut.rst_b;
  wire sw_rst_b = dut.sw_rst_b;
  wire swclr_b = dut.u_swrst_1.RESET_B;
  wire sleep = dut.u_hdr_t0.SLEEP;
  wire trickle_off = dut.u_hdr_t0.SLEEPOUT;
  wire main_first = dut.u_hdr_m0.SLEEP;
  wire main_last = dut.u_hdr_m1.SLEEPOUT;

  // SLEEP and SLEEPOUT of every header, the trickle chain in the low bits. SLEEPOUT drives the switch
  // gates, so a header counts as off only with both high.
  wire [5:0] gates = {dut.u_hdr_m1.SLEEPOUT, dut.u_hdr_m1.SLEEP, dut.u_hdr_m0.SLEEPOUT, dut.u_hdr_m0.SLEEP,
                      dut.u_hdr_t0.SLEEPOUT, dut.u_hdr_t0.SLEEP};
  wire [1:0] trickle_chain = gates[1:0];
  wire [3:0] main_chain = gates[5:2];

  // clock
  reg clock_running = 1'b0;
  integer edges = 0;

  always begin
    wait (clock_running);
    #(PERIOD / 2) CLK = 1'b1;
    #(PERIOD / 2) CLK = 1'b0;
  end

  always @(posedge CLK) edges = edges + 1;

  // edge number of every change, taken when the net moves
  integer rst_rise, sleep_rise, sleep_fall, sleep_rises, trickle_rise, trickle_fall;
  integer main_rise, main_fall, main_rises, last_rise, ack_rise, ack_fall, ack_rises, swrst_rise, swrst_fall;
  real main_rise_time, last_rise_time;
  reg [5:0] gates_at_ack_rise, gates_at_ack_fall;
  reg ack_at_swrst_fall, swrst_at_ack_fall;
  integer window_start, window_end;

  task forget;
    begin
      rst_rise = -1;
      sleep_rise = -1;
      sleep_fall = -1;
      sleep_rises = 0;
      trickle_rise = -1;
      trickle_fall = -1;
      main_rise = -1;
      main_fall = -1;
      main_rises = 0;
      last_rise = -1;
      ack_rise = -1;
      ack_fall = -1;
      ack_rises = 0;
      swrst_rise = -1;
      swrst_fall = -1;
      main_rise_time = -1.0;
      last_rise_time = -1.0;
      gates_at_ack_rise = 6'bxxxxxx;
      gates_at_ack_fall = 6'bxxxxxx;
      ack_at_swrst_fall = 1'bx;
      swrst_at_ack_fall = 1'bx;
      window_start = -1;
      window_end = -1;
    end
  endtask

  always @(rst_b)
    if (rst_b === 1'b1)
      rst_rise = edges;

  always @(sleep)
    if (sleep === 1'b1) begin
      sleep_rise = edges;
      sleep_rises = sleep_rises + 1;
    end else if (sleep === 1'b0) begin
      sleep_fall = edges;
    end

  always @(trickle_off)
    if (trickle_off === 1'b1)
      trickle_rise = edges;
    else if (trickle_off === 1'b0)
      trickle_fall = edges;

  always @(main_first)
    if (main_first === 1'b1) begin
      main_rise = edges;
      main_rise_time = $realtime;
      main_rises = main_rises + 1;
    end else if (main_first === 1'b0) begin
      main_fall = edges;
    end

  always @(main_last)
    if (main_last === 1'b1) begin
      last_rise = edges;
      last_rise_time = $realtime;
    end

  always @(sw_rst_b)
    if (sw_rst_b === 1'b1) begin
      swrst_rise = edges;
    end else if (sw_rst_b === 1'b0) begin
      swrst_fall = edges;
      ack_at_swrst_fall = SLEEP_ACK;
    end

  // Moves of the watched nets since watch_from, each as r, f or x with its edge number after base (r1 is a
  // rise in the period that starts at edge base + 1). The forcing windows are logged as start-end.
  integer base = 0;
  string sleep_moves = "";
  string swclr_moves = "";
  string swrst_moves = "";
  string ack_moves = "";
  string dout_moves = "";
  string window_moves = "";

  function automatic string moved(input string moves, input logic value);
    string step;
    if (value === 1'b1)
      step = $sformatf("r%0d", edges - base);
    else if (value === 1'b0)
      step = $sformatf("f%0d", edges - base);
    else
      step = $sformatf("x%0d", edges - base);
    if (moves.len() == 0)
      return step;
    return {moves, " ", step};
  endfunction

  function automatic string shown(input string moves);
    if (moves.len() == 0)
      return "none";
    return moves;
  endfunction

  task watch_from(input integer first);
    begin
      base = first;
      sleep_moves = "";
      swclr_moves = "";
      swrst_moves = "";
      ack_moves = "";
      dout_moves = "";
      window_moves = "";
    end
  endtask

  always @(sleep) sleep_moves = moved(sleep_moves, sleep);
  always @(swclr_b) swclr_moves = moved(swclr_moves, swclr_b);
  always @(sw_rst_b) swrst_moves = moved(swrst_moves, sw_rst_b);
  always @(SLEEP_ACK) ack_moves = moved(ack_moves, SLEEP_ACK);
  always @(DOUT) dout_moves = moved(dout_moves, DOUT);

  // DOUT watch of the wake-up after a full sleep, open from the fall of SLEEP_ACK
  reg wake_armed = 1'b0;
  reg dout_watch = 1'b0;
  integer dout_faults = 0;
  reg ack_defined = 1'b0;

  always @(SLEEP_ACK) begin
    if (SLEEP_ACK === 1'b0 || SLEEP_ACK === 1'b1)
      ack_defined = 1'b1;
    if (SLEEP_ACK === 1'b1) begin
      ack_rise = edges;
      ack_rises = ack_rises + 1;
      gates_at_ack_rise = gates;
    end else if (SLEEP_ACK === 1'b0) begin
      ack_fall = edges;
      gates_at_ack_fall = gates;
      swrst_at_ack_fall = sw_rst_b;
      if (wake_armed) begin
        dout_watch = 1'b1;
        if (DOUT !== 1'b0)
          dout_faults = dout_faults + 1;
      end
    end
  end

  always @(DOUT)
    if (dout_watch && DOUT !== 1'b0)
      dout_faults = dout_faults + 1;

  // Every region flop is forced to X while every header is off, because the power cut destroys its
  // state. The force is released as soon as one header turns on, and the X stays until a clock edge
  // or a reset edge writes the flop.
  reg forcing = 1'b0;
  integer windows = 0;
  real window_time = -1.0;
  real window_length = -1.0;

  always @(gates)
    if (gates === 6'b111111 && !forcing) begin
      force dut.sw_reg_0.state = 1'bx;
      force dut.sw_reg_1.state = 1'bx;
      force dut.sw_reg_2.state = 1'bx;
      force dut.sw_reg_3.state = 1'bx;
      force dut.sw_reg_4.state = 1'bx;
      force dut.sw_reg_5.state = 1'bx;
      forcing = 1'b1;
      windows = windows + 1;
      window_start = edges;
      window_time = $realtime;
      if (window_moves.len() == 0)
        window_moves = $sformatf("%0d", edges - base);
      else
        window_moves = $sformatf("%s %0d", window_moves, edges - base);
    end else if (gates !== 6'b111111 && forcing) begin
      release dut.sw_reg_0.state;
      release dut.sw_reg_1.state;
      release dut.sw_reg_2.state;
      release dut.sw_reg_3.state;
      release dut.sw_reg_4.state;
      release dut.sw_reg_5.state;
      forcing = 1'b0;
      window_end = edges;
      window_length = $realtime - window_time;
      window_moves = {window_moves, $sformatf("-%0d", edges - base)};
    end

  // Clamp and region watch, counted per case. DOUT and sw_rst_b are sampled at every falling CLK edge and
  // at every check point, and each rising sw_clk edge counts the region flops on X state unless sw_rst_b
  // is low. An X on sw_rst_b counts as not low.
  integer watch_samples = 0;
  integer dout_unknown = 0;
  integer dout_unclamped = 0;
  integer state_clocked = 0;

  task sample_outputs;
    begin
      watch_samples = watch_samples + 1;
      if (DOUT !== 1'b0 && DOUT !== 1'b1)
        dout_unknown = dout_unknown + 1;
      if (sw_rst_b !== 1'b1 && DOUT !== 1'b0)
        dout_unclamped = dout_unclamped + 1;
    end
  endtask

  always @(negedge CLK) sample_outputs;

  always @(posedge dut.sw_clk)
    if (sw_rst_b !== 1'b0)
      state_clocked = state_clocked + (dut.sw_reg_0.state === 1'bx) + (dut.sw_reg_1.state === 1'bx)
                      + (dut.sw_reg_2.state === 1'bx) + (dut.sw_reg_3.state === 1'bx)
                      + (dut.sw_reg_4.state === 1'bx) + (dut.sw_reg_5.state === 1'bx);

  // status outputs: READY is expected high from the first rising edge that finds rst_b high until rst_b
  // falls, and READY and REV0 are checked at every falling edge after READY first rises
  integer ready_rise = -1;
  reg ready_due = 1'b0;
  integer status_faults = 0;
  integer status_samples = 0;

  always @(READY)
    if (READY === 1'b1 && ready_rise < 0)
      ready_rise = edges;

  always @(posedge CLK)
    if (rst_b === 1'b1)
      ready_due = 1'b1;

  always @(rst_b)
    if (rst_b !== 1'b1)
      ready_due = 1'b0;

  always @(negedge CLK)
    if (ready_rise >= 0) begin
      status_samples = status_samples + 1;
      if (READY !== ready_due || REV0 !== 1'b0)
        status_faults = status_faults + 1;
    end

  // Results, with AWAKE against SLEEP_ACK at every check point. u_mainsync and u_acksync have no reset,
  // so SLEEP_ACK is unknown after power-up until the clock has flushed them, and the SLEEP_ACK and
  // AWAKE checks start once SLEEP_ACK is defined.
  integer passed = 0;
  integer failed = 0;
  integer awake_points = 0;
  integer awake_faults = 0;

  task automatic check(input string name, input bit ok, input string detail);
    sample_outputs;
    if (ack_defined) begin
      awake_points = awake_points + 1;
      if (!(SLEEP_ACK === 1'b0 && AWAKE === 1'b1) && !(SLEEP_ACK === 1'b1 && AWAKE === 1'b0))
        awake_faults = awake_faults + 1;
    end
    if (ok) begin
      passed = passed + 1;
      $display("PASS %s %s", name, detail);
    end else begin
      failed = failed + 1;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  task report;
    begin
      $display("%0d passed, %0d failed", passed, failed);
      if (failed != 0)
        $fatal(1);
      $finish;
    end
  endtask

  // the watch checks that close every case, numbered from first
  task automatic close_case(input integer number, input integer first);
    integer samples, unknown, unclamped, clocked;
    begin
      sample_outputs;
      samples = watch_samples;
      unknown = dout_unknown;
      unclamped = dout_unclamped;
      clocked = state_clocked;
      check($sformatf("%0d.%0d", number, first), unknown == 0,
            $sformatf("DOUT X at %0d of %0d sample points", unknown, samples));
      check($sformatf("%0d.%0d", number, first + 1), unclamped == 0,
            $sformatf("DOUT not 0 with sw_rst_b low at %0d of %0d sample points", unclamped, samples));
      check($sformatf("%0d.%0d", number, first + 2), clocked == 0,
            $sformatf("%0d region flop edges on X state with sw_rst_b high", clocked));
      watch_samples = 0;
      dout_unknown = 0;
      dout_unclamped = 0;
      state_clocked = 0;
    end
  endtask

  function automatic string distance(input integer edge_number, input integer base);
    if (edge_number < 0 || base < 0)
      return "none";
    return $sformatf("%0d", edge_number - base);
  endfunction

  function automatic string edge_order(input reg [POWERUP_EDGES:0] bits);
    integer index;
    edge_order = "";
    for (index = 0; index <= POWERUP_EDGES; index = index + 1)
      edge_order = {edge_order, $sformatf("%b", bits[index])};
  endfunction

  task automatic cycles(input integer count);
    repeat (count) @(negedge CLK);
  endtask

  // Stop the clock low after the next falling edge. clock_running is cleared while CLK is high, because
  // the clock loop has already passed its wait when a falling edge wakes the caller.
  task automatic stop_clock;
    begin
      @(posedge CLK);
      clock_running = 1'b0;
      @(negedge CLK);
    end
  endtask

  task automatic shift_pattern(input string name);
    integer step;
    integer wrong;
    begin
      wrong = 0;
      for (step = 0; step < 24 + 6; step = step + 1) begin
        if (step >= 6 && DOUT !== PATTERN[step - 6])
          wrong = wrong + 1;
        DIN = step < 24 ? PATTERN[step] : 1'b0;
        @(negedge CLK);
      end
      check(name, wrong == 0, $sformatf("%0d of 24 pattern bits wrong at DOUT six edges after DIN", wrong));
    end
  endtask

  // A request held until SLEEP_ACK rises, then a release held until SLEEP_ACK falls. The waits give up
  // after HANDSHAKE_EDGES, so a broken handshake fails the check instead of hanging.
  task automatic full_sleep(input string name);
    integer waited;
    string moves;
    begin
      forget;
      watch_from(edges + 1);
      SLEEP_REQ = 1'b1;
      waited = 0;
      while (SLEEP_ACK !== 1'b1 && waited < HANDSHAKE_EDGES) begin
        @(negedge CLK);
        waited = waited + 1;
      end
      SLEEP_REQ = 1'b0;
      waited = 0;
      while (SLEEP_ACK !== 1'b0 && waited < HANDSHAKE_EDGES) begin
        @(negedge CLK);
        waited = waited + 1;
      end
      cycles(RELEASE_EDGES + 1);
      moves = {"sleep ", shown(sleep_moves), ", swclr_b ", shown(swclr_moves), ", SLEEP_ACK ", shown(ack_moves),
               ", sw_rst_b ", shown(swrst_moves), ", DOUT ", shown(dout_moves), ", windows ", shown(window_moves)};
      check(name, moves == FULL_SLEEP,
            $sformatf("full sleep and wake, moves after S: %s, expected %s", moves, FULL_SLEEP));
    end
  endtask

  // a request that exactly `held` rising edges sample, with the region loaded with ones
  task automatic request_case(input integer number, input integer held, input string swrst_expected,
                              input string windows_expected);
    reg dout_before;
    string expected;
    begin
      DIN = 1'b1;
      cycles(6);
      forget;
      DIN = 1'b0;
      watch_from(edges + 1);
      dout_before = DOUT;
      SLEEP_REQ = 1'b1;
      cycles(held);
      SLEEP_REQ = 1'b0;
      cycles(16 - held);

      expected = $sformatf("r1 f%0d", 1 + held);
      check($sformatf("%0d.1", number), sleep_moves == expected,
            $sformatf("%0d-edge request: sleep moves at S+ %s, expected %s", held, shown(sleep_moves), expected));
      expected = $sformatf("f1 r%0d", 1 + held);
      check($sformatf("%0d.2", number), swclr_moves == expected,
            $sformatf("%0d-edge request: swclr_b moves at S+ %s, expected %s", held, shown(swclr_moves), expected));
      check($sformatf("%0d.3", number), swrst_moves == swrst_expected,
            $sformatf("%0d-edge request: sw_rst_b moves at S+ %s, expected %s", held, shown(swrst_moves),
                      swrst_expected));
      check($sformatf("%0d.4", number), dout_before === 1'b1 && dout_moves == "f1",
            $sformatf("%0d-edge request: DOUT %b before, moves at S+ %s, expected 1 and f1", held, dout_before,
                      shown(dout_moves)));
      expected = $sformatf("r%0d f%0d", ACK_LATENCY, ACK_LATENCY + held);
      check($sformatf("%0d.5", number), ack_moves == expected,
            $sformatf("%0d-edge request: SLEEP_ACK moves at S+ %s, expected %s", held, shown(ack_moves), expected));
      check($sformatf("%0d.6", number), window_moves == windows_expected,
            $sformatf("%0d-edge request: forcing windows at S+ %s, expected %s", held, shown(window_moves),
                      shown(windows_expected)));

      full_sleep($sformatf("%0d.7", number));
      shift_pattern($sformatf("%0d.8", number));
      close_case(number, 9);
    end
  endtask

  // power-up state of the two unreset synchronisers
  // +powerup=abcd deposits a and b into first and second of u_mainsync, c and d into those of u_acksync
  reg [3:0] powerup = 4'bxxxx;
  string powerup_text;

  function automatic bit read_powerup;
    integer index;
    if (!$test$plusargs("powerup"))
      return 1'b1;
    if (!$value$plusargs("powerup=%s", powerup_text) || powerup_text.len() != 4)
      return 1'b0;
    for (index = 0; index < 4; index = index + 1)
      if (powerup_text[index] == "0")
        powerup[3 - index] = 1'b0;
      else if (powerup_text[index] == "1")
        powerup[3 - index] = 1'b1;
      else
        return 1'b0;
    return 1'b1;
  endfunction

  integer sampled, asserted, stopped, released, step, settled, expected, last_high;
  reg [POWERUP_EDGES:0] ack_after, swrst_after;
  reg [3:0] main_after [0:POWERUP_EDGES];
  reg [1:0] trickle_after [0:POWERUP_EDGES];
  bit ok;
  string text;

  initial begin
    forget;

    if (!read_powerup()) begin
      check("plusarg", 1'b0, "+powerup must be four binary digits");
      report;
    end
    if (powerup !== 4'bxxxx) begin
      dut.u_mainsync.first = powerup[3];
      dut.u_mainsync.second = powerup[2];
      dut.u_acksync.first = powerup[1];
      dut.u_acksync.second = powerup[0];
    end

    // 1: reset with the clock stopped
    #5 RESET_B = 1'b0;

    // two periods, so that a chain as slow as one period has settled too
    #(2 * PERIOD);
    check("1.1", edges == 0 && CLK === 1'b0, $sformatf("no rising CLK edge during reset (%0d seen)", edges));
    check("1.2", rst_b === 1'b0, $sformatf("rst_b low without a clock (%b)", rst_b));
    check("1.3", SLEEP_ACK === powerup[0],
          $sformatf("SLEEP_ACK holds the power-up state of u_acksync without a clock (%b, expected %b)",
                    SLEEP_ACK, powerup[0]));
    check("1.4", sw_rst_b === 1'b0, $sformatf("sw_rst_b low without a clock (%b)", sw_rst_b));
    check("1.5", DOUT === 1'b0, $sformatf("DOUT 0 without a clock (%b)", DOUT));
    check("1.6", trickle_chain === 2'b00,
          $sformatf("trickle header on during reset (SLEEP and SLEEPOUT %b)", trickle_chain));
    check("1.7", main_chain === {4{powerup[2]}},
          $sformatf("main chain holds the power-up state of u_mainsync without a clock (%b, expected %b)",
                    main_chain, {4{powerup[2]}}));
    check("1.8", READY === 1'b0, $sformatf("READY low without a clock (%b)", READY));
    close_case(1, 9);

    // 2: release, then start the clock
    #10 RESET_B = 1'b1;
    #10;
    check("2.1", rst_b === 1'b0, $sformatf("rst_b stays low after RESET_B rises with the clock stopped (%b)", rst_b));
    forget;
    ack_after[0] = SLEEP_ACK;
    swrst_after[0] = sw_rst_b;
    main_after[0] = main_chain;
    trickle_after[0] = trickle_chain;
    clock_running = 1'b1;
    for (step = 1; step <= POWERUP_EDGES; step = step + 1) begin
      @(negedge CLK);
      ack_after[step] = SLEEP_ACK;
      swrst_after[step] = sw_rst_b;
      main_after[step] = main_chain;
      trickle_after[step] = trickle_chain;
    end
    check("2.2", rst_rise == 2, $sformatf("rising edge that releases rst_b: %s, expected 2", distance(rst_rise, 0)));

    // u_mainsync drives the main chain on at edge 2, whose last header may take the rest of that period
    ok = 1'b1;
    for (step = 0; step <= POWERUP_EDGES; step = step + 1)
      if (trickle_after[step] !== 2'b00 || (step >= 2 && main_after[step][0] !== 1'b0)
          || (step >= 3 && main_after[step] !== 4'b0000))
        ok = 1'b0;
    text = "";
    for (step = 0; step <= POWERUP_EDGES; step = step + 1)
      text = {text, $sformatf(" %b", main_after[step])};
    check("2.3", ok, $sformatf("trickle header on, main chain switched on at edge 2 (main chain after edges 0 to %0d:%s)",
                               POWERUP_EDGES, text));

    ok = 1'b1;
    for (step = 4; step <= POWERUP_EDGES; step = step + 1)
      if (ack_after[step] !== 1'b0)
        ok = 1'b0;
    check("2.4", ok, $sformatf("SLEEP_ACK low from edge 4 (after edges 0 to %0d: %s)", POWERUP_EDGES,
                               edge_order(ack_after)));

    // rst_b ends the clear at edge 2 and u_swrst_0 first samples AWAKE at edge 3, so sw_rst_b rises to stay
    // at edge 4 if SLEEP_ACK is low from edge 2 on, and otherwise two edges after SLEEP_ACK falls for the last time
    last_high = -1;
    for (step = 0; step <= POWERUP_EDGES; step = step + 1)
      if (ack_after[step] !== 1'b0)
        last_high = step;
    expected = last_high >= 2 ? last_high + 1 + RELEASE_EDGES : 2 + RELEASE_EDGES;
    settled = POWERUP_EDGES + 1;
    while (settled > 0 && swrst_after[settled - 1] === 1'b1)
      settled = settled - 1;
    check("2.5", settled == expected && swrst_after[1] === 1'b0 && swrst_after[2] === 1'b0 && swrst_after[3] === 1'b0,
          $sformatf("sw_rst_b high to stay from edge %0d, expected %0d (after edges 0 to %0d: %s)",
                    settled, expected, POWERUP_EDGES, edge_order(swrst_after)));
    check("2.6", rst_rise >= 0 && ready_rise == rst_rise + 1,
          $sformatf("rising edge that raises READY: %s, expected the first after rst_b rises (%s)",
                    distance(ready_rise, 0), distance(rst_rise < 0 ? -1 : rst_rise + 1, 0)));
    check("2.7", ready_rise >= 0 && REV0 === 1'b0, $sformatf("REV0 0 after the edge that raises READY (%b)", REV0));
    close_case(2, 8);

    // 3: shift through the region
    shift_pattern("3.1");
    close_case(3, 2);

    // 4: sleep request
    DIN = 1'b0;
    forget;
    SLEEP_REQ = 1'b1;
    sampled = edges + 1;
    cycles(10);
    check("4.1", ack_rise == sampled + ACK_LATENCY,
          $sformatf("edges from the one that samples SLEEP_REQ high to the SLEEP_ACK rise: %s, expected %0d",
                    distance(ack_rise, sampled), ACK_LATENCY));
    check("4.2", gates_at_ack_rise === 6'b111111,
          $sformatf("every header off when SLEEP_ACK rises (SLEEP and SLEEPOUT %b)", gates_at_ack_rise));
    check("4.3", trickle_rise == sampled + 1 && main_rise == trickle_rise + MAIN_EDGES,
          $sformatf("trickle_off rises at S+%s, the main chain's first SLEEP %s edges later, expected S+1 and %0d",
                    distance(trickle_rise, sampled), distance(main_rise, trickle_rise), MAIN_EDGES));
    if (main_rise < 0 || last_rise < 0)
      text = "main chain: its first SLEEP or main_off never rises";
    else
      text = $sformatf("main chain takes %0.3f ns and settles %s edges after its first SLEEP rises, expected 0",
                       last_rise_time - main_rise_time, distance(last_rise, main_rise));
    check("4.4", main_rise >= 0 && last_rise == main_rise && last_rise_time >= main_rise_time, text);
    check("4.5", sleep_rise == sampled + 1 && swrst_fall == sleep_rise && ack_at_swrst_fall === 1'b0,
          $sformatf("sleep rises at S+%s and sw_rst_b falls at S+%s, expected both at S+1, SLEEP_ACK %b then",
                    distance(sleep_rise, sampled), distance(swrst_fall, sampled), ack_at_swrst_fall));
    check("4.6", ack_fall == -1 && swrst_rise == -1 && SLEEP_ACK === 1'b1 && sw_rst_b === 1'b0,
          $sformatf("SLEEP_ACK %b and sw_rst_b %b held while SLEEP_REQ stays high", SLEEP_ACK, sw_rst_b));
    close_case(4, 7);

    // 5: wake request
    forget;
    SLEEP_REQ = 1'b0;
    sampled = edges + 1;
    cycles(10);
    check("5.1", ack_fall == sampled + ACK_LATENCY,
          $sformatf("edges from the one that samples SLEEP_REQ low to the SLEEP_ACK fall: %s, expected %0d",
                    distance(ack_fall, sampled), ACK_LATENCY));
    check("5.2", trickle_fall == sampled + 1 && main_fall == trickle_fall + MAIN_EDGES,
          $sformatf("trickle_off falls at S+%s, the main chain's first SLEEP %s edges later, expected S+1 and %0d",
                    distance(trickle_fall, sampled), distance(main_fall, trickle_fall), MAIN_EDGES));
    check("5.3", gates_at_ack_fall === 6'b000000,
          $sformatf("every header on when SLEEP_ACK falls (SLEEP and SLEEPOUT %b)", gates_at_ack_fall));
    check("5.4", ack_fall >= 0 && swrst_rise == ack_fall + RELEASE_EDGES,
          $sformatf("edges from the SLEEP_ACK fall to the sw_rst_b rise: %s, expected %0d",
                    distance(swrst_rise, ack_fall), RELEASE_EDGES));
    shift_pattern("5.5");
    close_case(5, 6);

    // 6: requests shorter than a period
    // A pulse that no rising edge samples never reaches u_reqsync. A pulse that exactly one edge samples
    // is not filtered. The trickle chain is off for one period from S+1 and the main chain for one period
    // from S+3, so the two are never off together. The clear holds the region in reset from S+1 to S+4,
    // and SLEEP_ACK, high for one period from S+5, resets it again from S+7 to S+8.
    DIN = 1'b0;
    forget;
    #2 SLEEP_REQ = 1'b1;
    #5 SLEEP_REQ = 1'b0;
    cycles(8);
    check("6.1", sleep_rises == 0 && ack_rises == 0 && SLEEP_ACK === 1'b0,
          $sformatf("unsampled 5 ns pulse: %0d rises of sleep, %0d of SLEEP_ACK", sleep_rises, ack_rises));

    forget;
    sampled = edges + 1;
    watch_from(sampled);
    #(PERIOD / 2 - 2) SLEEP_REQ = 1'b1;
    #4 SLEEP_REQ = 1'b0;
    @(negedge CLK);
    cycles(10);
    check("6.2", sleep_rises == 1 && sleep_rise == sampled + 1 && sleep_fall == sampled + 2,
          $sformatf("4 ns pulse over one edge S: sleep high from S+%s to S+%s, expected S+1 to S+2",
                    distance(sleep_rise, sampled), distance(sleep_fall, sampled)));
    check("6.3", main_rises == 1 && main_rise == sampled + 1 + MAIN_EDGES && main_fall == sampled + 2 + MAIN_EDGES,
          $sformatf("4 ns pulse over one edge S: main chain's first SLEEP high from S+%s to S+%s, expected S+%0d to S+%0d",
                    distance(main_rise, sampled), distance(main_fall, sampled), 1 + MAIN_EDGES, 2 + MAIN_EDGES));
    check("6.4", ack_rises == 1 && ack_rise == sampled + ACK_LATENCY && ack_fall == sampled + ACK_LATENCY + 1,
          $sformatf("4 ns pulse over one edge S: SLEEP_ACK high from S+%s to S+%s, expected S+%0d to S+%0d",
                    distance(ack_rise, sampled), distance(ack_fall, sampled), ACK_LATENCY, ACK_LATENCY + 1));
    check("6.5", swrst_moves == "f1 r4 f7 r8",
          $sformatf("4 ns pulse over one edge S: sw_rst_b moves at S+ %s, expected f1 r4 f7 r8", shown(swrst_moves)));
    close_case(6, 6);

    // 7: wake-up of a region whose state was lost
    DIN = 1'b0;
    forget;
    SLEEP_REQ = 1'b1;
    cycles(ACK_LATENCY + RELEASE_EDGES + 2);
    check("7.1", SLEEP_ACK === 1'b1 && sw_rst_b === 1'b0,
          $sformatf("region asleep: SLEEP_ACK %b, sw_rst_b %b", SLEEP_ACK, sw_rst_b));
    check("7.2", forcing && dut.sw_reg_5.state === 1'bx && DOUT === 1'b0,
          $sformatf("region state lost while every header is off (sw_reg_5 %b) and DOUT clamped to 0 (%b)",
                    dut.sw_reg_5.state, DOUT));

    forget;
    wake_armed = 1'b1;
    SLEEP_REQ = 1'b0;
    sampled = edges + 1;
    cycles(ACK_LATENCY + RELEASE_EDGES + 9);
    dout_watch = 1'b0;
    wake_armed = 1'b0;
    check("7.3", ack_fall == sampled + ACK_LATENCY,
          $sformatf("edges from the one that samples the wake request to the SLEEP_ACK fall: %s, expected %0d",
                    distance(ack_fall, sampled), ACK_LATENCY));
    check("7.4", swrst_at_ack_fall === 1'b0, $sformatf("sw_rst_b low when SLEEP_ACK falls (%b)", swrst_at_ack_fall));
    check("7.5", ack_fall >= 0 && swrst_rise == ack_fall + RELEASE_EDGES,
          $sformatf("edges from the SLEEP_ACK fall to the sw_rst_b rise: %s, expected %0d",
                    distance(swrst_rise, ack_fall), RELEASE_EDGES));
    check("7.6", ack_fall >= 0 && dout_faults == 0,
          $sformatf("DOUT at X or 1 %0d times from the SLEEP_ACK fall to 8 edges after sw_rst_b rises", dout_faults));
    check("7.7", window_end == sampled + 1 && window_length >= PERIOD,
          $sformatf("forcing window of the full sleep ends at S+%s after %0.1f ns, expected S+1 after at least %0.1f ns",
                    distance(window_end, sampled), window_length, PERIOD));
    close_case(7, 8);

    // 8: controller reset while the region sleeps, clock running
    SLEEP_REQ = 1'b1;
    cycles(ACK_LATENCY + RELEASE_EDGES + 2);
    forget;
    #2 RESET_B = 1'b0;
    SLEEP_REQ = 1'b0;
    asserted = edges;
    #3;
    check("8.1", edges == asserted && trickle_chain === 2'b00 && main_chain === 4'b1111,
          $sformatf("%0d rising edges since RESET_B fell, trickle chain %b, main chain %b, expected 0, 00 and 1111",
                    edges - asserted, trickle_chain, main_chain));
    cycles(8);
    check("8.2", trickle_fall == asserted && main_fall == trickle_fall + MAIN_EDGES,
          $sformatf("trickle_off falls %s edges after RESET_B, the main chain's first SLEEP %s edges later, expected 0 and %0d",
                    distance(trickle_fall, asserted), distance(main_fall, trickle_fall), MAIN_EDGES));
    check("8.3", ack_fall >= 0 && gates_at_ack_fall === 6'b000000,
          $sformatf("SLEEP_ACK falls %s edges after RESET_B with SLEEP and SLEEPOUT %b, expected every header on",
                    distance(ack_fall, asserted), gates_at_ack_fall));
    check("8.4", swrst_rise == -1 && sw_rst_b === 1'b0, $sformatf("sw_rst_b held low during the reset (%b)", sw_rst_b));
    forget;
    RESET_B = 1'b1;
    released = edges;
    cycles(6);
    check("8.5", rst_rise == released + 2 && swrst_rise == rst_rise + RELEASE_EDGES,
          $sformatf("rst_b rises %s and sw_rst_b %s edges after RESET_B, expected 2 and %0d",
                    distance(rst_rise, released), distance(swrst_rise, released), 2 + RELEASE_EDGES));
    shift_pattern("8.6");
    close_case(8, 7);

    // 9: controller reset while the region sleeps, clock stopped
    DIN = 1'b0;
    SLEEP_REQ = 1'b1;
    cycles(ACK_LATENCY + RELEASE_EDGES + 2);
    stop_clock;
    forget;
    stopped = edges;
    #5 RESET_B = 1'b0;
    SLEEP_REQ = 1'b0;
    #(3 * PERIOD);
    check("9.1", edges == stopped && trickle_fall == stopped && trickle_chain === 2'b00 && main_chain === 4'b1111
          && SLEEP_ACK === 1'b1,
          $sformatf("clock stopped: %0d rising edges, trickle chain %b, main chain %b, SLEEP_ACK %b, expected 0, 00, 1111 and 1",
                    edges - stopped, trickle_chain, main_chain, SLEEP_ACK));
    clock_running = 1'b1;
    cycles(8);
    check("9.2", main_fall == stopped + MAIN_EDGES,
          $sformatf("main chain's first SLEEP falls on rising edge %s after the clock restarts, expected %0d",
                    distance(main_fall, stopped), MAIN_EDGES));
    check("9.3", ack_fall >= 0 && gates_at_ack_fall === 6'b000000,
          $sformatf("SLEEP_ACK falls on rising edge %s after the clock restarts with SLEEP and SLEEPOUT %b, expected every header on",
                    distance(ack_fall, stopped), gates_at_ack_fall));
    check("9.4", swrst_rise == -1 && sw_rst_b === 1'b0, $sformatf("sw_rst_b held low during the reset (%b)", sw_rst_b));
    forget;
    RESET_B = 1'b1;
    released = edges;
    cycles(6);
    check("9.5", rst_rise == released + 2 && swrst_rise == rst_rise + RELEASE_EDGES,
          $sformatf("rst_b rises %s and sw_rst_b %s edges after RESET_B, expected 2 and %0d",
                    distance(rst_rise, released), distance(swrst_rise, released), 2 + RELEASE_EDGES));
    shift_pattern("9.6");
    close_case(9, 7);

    // 10 to 13: requests that one to four edges sample (design review B6), each followed by a full sleep
    // The clear holds sw_rst_b low from S+1 until AWAKE has passed u_swrst_0 and u_swrst_1. A request of
    // n < 4 edges lets the region out of reset at S+3+n, before SLEEP_ACK rises at S+5, and the SLEEP_ACK
    // pulse of n periods resets it again from S+7 to S+7+n. A request of four edges holds it low until S+11.
    // Every header is off over [S+3, S+1+n), so only three and four edges cut the supply. With two edges
    // the trickle chain turns on at the edge S+3 that turns the main chain off, and both modes see the
    // trickle chain's SLEEP fall first, so that case has no window.
    request_case(10, 1, "f1 r4 f7 r8", "");
    request_case(11, 2, "f1 r5 f7 r9", "");
    request_case(12, 3, "f1 r6 f7 r10", "3-4");
    request_case(13, 4, "f1 r11", "3-5");

    // 14: status outputs over the whole run
    check("14.1", awake_faults == 0,
          $sformatf("AWAKE not the complement of SLEEP_ACK at %0d of %0d check points once SLEEP_ACK is defined",
                    awake_faults, awake_points));
    check("14.2", status_samples > 0 && status_faults == 0,
          $sformatf("READY not as rst_b registered or REV0 not 0 at %0d of %0d falling edges after READY first rises",
                    status_faults, status_samples));
    // one for each full sleep (cases 4, 7, 8, 9 and 10 to 13) and one each for the three- and four-edge requests
    check("14.3", windows == 10, $sformatf("%0d forcing windows, expected 10", windows));

    report;
  end

  // hang guard in simulated time, far beyond the sequence above
  initial begin
    #40000;
    check("watchdog", 1'b0, "sequence did not finish within 40 us of simulated time");
    report;
  end
endmodule
