`timescale 1ns / 1ps

module tb_pgctl;
  localparam real PERIOD = 20.0;

  // edge S samples SLEEP_REQ into u_reqsync, S+1 drives sleep and the header chain settles in that
  // period, S+2 and S+3 carry sleep_done through u_acksync, so SLEEP_ACK changes on S+3
  localparam ACK_LATENCY = 3;

  // u_swrst_0 then u_swrst_1
  localparam RELEASE_EDGES = 2;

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

  // internal nets
  wire rst_b = dut.rst_b;
  wire sleep = dut.sleep;
  wire sleep_done = dut.sleep_done;
  wire sw_rst_b = dut.sw_rst_b;
  wire [3:0] headers = {dut.u_hdr_3.SLEEP, dut.u_hdr_2.SLEEP, dut.u_hdr_1.SLEEP, dut.u_hdr_0.SLEEP};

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
  integer rst_rise, sleep_rise, sleep_fall, sleep_rises, ack_rise, ack_fall, ack_rises, swrst_rise, swrst_fall;
  real sleep_rise_time, done_rise_time;
  integer done_rise;
  reg [3:0] headers_at_ack_rise, headers_at_ack_fall;
  reg ack_at_swrst_fall, swrst_at_ack_fall;

  task forget;
    begin
      rst_rise = -1;
      sleep_rise = -1;
      sleep_fall = -1;
      sleep_rises = 0;
      done_rise = -1;
      ack_rise = -1;
      ack_fall = -1;
      ack_rises = 0;
      swrst_rise = -1;
      swrst_fall = -1;
      sleep_rise_time = -1.0;
      done_rise_time = -1.0;
      headers_at_ack_rise = 4'bxxxx;
      headers_at_ack_fall = 4'bxxxx;
      ack_at_swrst_fall = 1'bx;
      swrst_at_ack_fall = 1'bx;
    end
  endtask

  always @(rst_b)
    if (rst_b === 1'b1)
      rst_rise = edges;

  always @(sleep)
    if (sleep === 1'b1) begin
      sleep_rise = edges;
      sleep_rise_time = $realtime;
      sleep_rises = sleep_rises + 1;
    end else if (sleep === 1'b0) begin
      sleep_fall = edges;
    end

  always @(sleep_done)
    if (sleep_done === 1'b1) begin
      done_rise = edges;
      done_rise_time = $realtime;
    end

  always @(sw_rst_b)
    if (sw_rst_b === 1'b1) begin
      swrst_rise = edges;
    end else if (sw_rst_b === 1'b0) begin
      swrst_fall = edges;
      ack_at_swrst_fall = SLEEP_ACK;
    end

  // DOUT watch of the forced wake-up, open from the fall of SLEEP_ACK
  reg wake_armed = 1'b0;
  reg dout_watch = 1'b0;
  integer dout_faults = 0;

  always @(SLEEP_ACK)
    if (SLEEP_ACK === 1'b1) begin
      ack_rise = edges;
      ack_rises = ack_rises + 1;
      headers_at_ack_rise = headers;
    end else if (SLEEP_ACK === 1'b0) begin
      ack_fall = edges;
      headers_at_ack_fall = headers;
      swrst_at_ack_fall = sw_rst_b;
      if (wake_armed) begin
        dout_watch = 1'b1;
        if (DOUT !== 1'b0)
          dout_faults = dout_faults + 1;
      end
    end

  always @(DOUT)
    if (dout_watch && DOUT !== 1'b0)
      dout_faults = dout_faults + 1;

  // status outputs: the edge that raises READY, then READY and REV0 at every falling edge from there on
  integer ready_rise = -1;
  integer status_faults = 0;
  integer status_samples = 0;

  always @(READY)
    if (READY === 1'b1 && ready_rise < 0)
      ready_rise = edges;

  always @(negedge CLK)
    if (ready_rise >= 0) begin
      status_samples = status_samples + 1;
      if (READY !== 1'b1 || REV0 !== 1'b0)
        status_faults = status_faults + 1;
    end

  // results, with AWAKE against SLEEP_ACK at every check point
  integer passed = 0;
  integer failed = 0;
  integer awake_points = 0;
  integer awake_faults = 0;

  task automatic check(input string name, input bit ok, input string detail);
    awake_points = awake_points + 1;
    if (!(SLEEP_ACK === 1'b0 && AWAKE === 1'b1) && !(SLEEP_ACK === 1'b1 && AWAKE === 1'b0))
      awake_faults = awake_faults + 1;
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

  function automatic string distance(input integer edge_number, input integer base);
    if (edge_number < 0 || base < 0)
      return "none";
    return $sformatf("%0d", edge_number - base);
  endfunction

  task automatic cycles(input integer count);
    repeat (count) @(negedge CLK);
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

  integer sampled;
  string chain_text;

  initial begin
    forget;

    // 1: reset with the clock stopped
    #5 RESET_B = 1'b0;

    // two periods, so that a header chain as slow as one period has settled too
    #(2 * PERIOD);
    check("1.1", edges == 0 && CLK === 1'b0, $sformatf("no rising CLK edge during reset (%0d seen)", edges));
    check("1.2", rst_b === 1'b0, $sformatf("rst_b low without a clock (%b)", rst_b));
    check("1.3", SLEEP_ACK === 1'b0, $sformatf("SLEEP_ACK low without a clock (%b)", SLEEP_ACK));
    check("1.4", sw_rst_b === 1'b0, $sformatf("sw_rst_b low without a clock (%b)", sw_rst_b));
    check("1.5", DOUT === 1'b0, $sformatf("DOUT 0 without a clock (%b)", DOUT));
    check("1.6", headers === 4'b0000, $sformatf("every header on during reset (SLEEP %b)", headers));
    check("1.7", READY === 1'b0, $sformatf("READY low without a clock (%b)", READY));

    // 2: release, then start the clock
    #10 RESET_B = 1'b1;
    #10;
    check("2.1", rst_b === 1'b0, $sformatf("rst_b stays low after RESET_B rises with the clock stopped (%b)", rst_b));
    forget;
    clock_running = 1'b1;
    cycles(6);
    check("2.2", rst_rise == 2, $sformatf("rising edge that releases rst_b: %s, expected 2", distance(rst_rise, 0)));

    // u_swrst_0 leaves reset with Q_N already high, so u_swrst_1 releases the region one edge after rst_b
    check("2.3", swrst_rise == 3, $sformatf("rising edge that releases sw_rst_b: %s, expected 3", distance(swrst_rise, 0)));
    check("2.4", rst_rise >= 0 && ready_rise == rst_rise + 1,
          $sformatf("rising edge that raises READY: %s, expected the first after rst_b rises (%s)",
                    distance(ready_rise, 0), distance(rst_rise < 0 ? -1 : rst_rise + 1, 0)));
    check("2.5", ready_rise >= 0 && REV0 === 1'b0, $sformatf("REV0 0 after the edge that raises READY (%b)", REV0));

    // 3: shift through the region
    shift_pattern("3.1");

    // 4: sleep request
    DIN = 1'b0;
    forget;
    SLEEP_REQ = 1'b1;
    sampled = edges + 1;
    cycles(10);
    check("4.1", ack_rise == sampled + ACK_LATENCY,
          $sformatf("edges from the one that samples SLEEP_REQ high to the SLEEP_ACK rise: %s, expected %0d",
                    distance(ack_rise, sampled), ACK_LATENCY));
    check("4.2", headers_at_ack_rise === 4'b1111,
          $sformatf("every header off when SLEEP_ACK rises (SLEEP %b)", headers_at_ack_rise));
    if (sleep_rise < 0 || done_rise < 0)
      chain_text = "header chain: sleep or sleep_done never rises";
    else
      chain_text = $sformatf("header chain takes %0.3f ns and settles %s edges after sleep rises, expected 0",
                             done_rise_time - sleep_rise_time, distance(done_rise, sleep_rise));
    check("4.3", sleep_rise >= 0 && done_rise == sleep_rise && done_rise_time >= sleep_rise_time, chain_text);
    check("4.4", ack_rise >= 0 && swrst_fall == ack_rise + RELEASE_EDGES && ack_at_swrst_fall === 1'b1,
          $sformatf("edges from the SLEEP_ACK rise to the sw_rst_b fall: %s, expected %0d, SLEEP_ACK %b then",
                    distance(swrst_fall, ack_rise), RELEASE_EDGES, ack_at_swrst_fall));
    check("4.5", ack_fall == -1 && swrst_rise == -1 && SLEEP_ACK === 1'b1 && sw_rst_b === 1'b0,
          $sformatf("SLEEP_ACK %b and sw_rst_b %b held while SLEEP_REQ stays high", SLEEP_ACK, sw_rst_b));

    // 5: wake request
    forget;
    SLEEP_REQ = 1'b0;
    sampled = edges + 1;
    cycles(10);
    check("5.1", ack_fall == sampled + ACK_LATENCY,
          $sformatf("edges from the one that samples SLEEP_REQ low to the SLEEP_ACK fall: %s, expected %0d",
                    distance(ack_fall, sampled), ACK_LATENCY));
    check("5.2", headers_at_ack_fall === 4'b0000,
          $sformatf("every header on when SLEEP_ACK falls (SLEEP %b)", headers_at_ack_fall));
    check("5.3", ack_fall >= 0 && swrst_rise == ack_fall + RELEASE_EDGES,
          $sformatf("edges from the SLEEP_ACK fall to the sw_rst_b rise: %s, expected %0d",
                    distance(swrst_rise, ack_fall), RELEASE_EDGES));
    shift_pattern("5.4");

    // 6: requests shorter than a period
    // A pulse that no rising edge samples never reaches u_reqsync. A pulse that exactly one edge
    // samples is not filtered: sleep is high for one period and switches every header off, then
    // SLEEP_ACK is high for one period from S+3 (the headers are on again by then), and the region
    // is held in reset for one period from S+5 and released two edges after SLEEP_ACK falls.
    DIN = 1'b0;
    forget;
    #2 SLEEP_REQ = 1'b1;
    #5 SLEEP_REQ = 1'b0;
    cycles(8);
    check("6.1", sleep_rises == 0 && ack_rises == 0 && SLEEP_ACK === 1'b0,
          $sformatf("unsampled 5 ns pulse: %0d rises of sleep, %0d of SLEEP_ACK", sleep_rises, ack_rises));

    forget;
    sampled = edges + 1;
    #(PERIOD / 2 - 2) SLEEP_REQ = 1'b1;
    #4 SLEEP_REQ = 1'b0;
    @(negedge CLK);
    cycles(10);
    check("6.2", sleep_rises == 1 && sleep_rise == sampled + 1 && sleep_fall == sampled + 2,
          $sformatf("4 ns pulse over one edge S: sleep high from S+%s to S+%s, expected S+1 to S+2",
                    distance(sleep_rise, sampled), distance(sleep_fall, sampled)));
    check("6.3", ack_rises == 1 && ack_rise == sampled + ACK_LATENCY && ack_fall == sampled + ACK_LATENCY + 1,
          $sformatf("4 ns pulse over one edge S: SLEEP_ACK high from S+%s to S+%s, expected S+3 to S+4",
                    distance(ack_rise, sampled), distance(ack_fall, sampled)));
    check("6.4", ack_fall >= 0 && swrst_fall == ack_fall + 1 && swrst_rise == ack_fall + RELEASE_EDGES,
          $sformatf("4 ns pulse over one edge S: sw_rst_b low from S+%s to S+%s, expected S+5 to S+6",
                    distance(swrst_fall, sampled), distance(swrst_rise, sampled)));

    // 7: wake-up of a region whose state was lost
    DIN = 1'b0;
    forget;
    SLEEP_REQ = 1'b1;
    sampled = edges + 1;
    cycles(ACK_LATENCY + RELEASE_EDGES + 2);
    check("7.1", SLEEP_ACK === 1'b1, $sformatf("SLEEP_ACK high before the region state is forced (%b)", SLEEP_ACK));
    force dut.sw_reg_0.state = 1'bx;
    force dut.sw_reg_1.state = 1'bx;
    force dut.sw_reg_2.state = 1'bx;
    force dut.sw_reg_3.state = 1'bx;
    force dut.sw_reg_4.state = 1'bx;
    force dut.sw_reg_5.state = 1'bx;
    #1;
    check("7.2", DOUT === 1'bx, $sformatf("forced region state reaches DOUT (%b)", DOUT));

    // the release and the wake request share a negedge, so the X is still in every flop when
    // SLEEP_ACK falls unless sw_rst_b clears it
    @(negedge CLK);
    release dut.sw_reg_0.state;
    release dut.sw_reg_1.state;
    release dut.sw_reg_2.state;
    release dut.sw_reg_3.state;
    release dut.sw_reg_4.state;
    release dut.sw_reg_5.state;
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

    // 8: status outputs over the whole run
    check("8.1", awake_faults == 0,
          $sformatf("AWAKE not the complement of SLEEP_ACK at %0d of %0d check points", awake_faults, awake_points));
    check("8.2", status_samples > 0 && status_faults == 0,
          $sformatf("READY not 1 or REV0 not 0 at %0d of %0d falling edges after READY rises",
                    status_faults, status_samples));

    report;
  end

  // hang guard in simulated time, far beyond the sequence above
  initial begin
    #20000;
    check("watchdog", 1'b0, "sequence did not finish within 20 us of simulated time");
    report;
  end
endmodule
