// Self-checking testbench of the sequencer driving the macro's model
`timescale 1ns / 1ps

module sitar_seq_tb;

  localparam real INPUT_V = 0.15;
  localparam real PIN_CM = 3.0;
  localparam real CLOCK_SWING = 0.3;
  localparam real GAIN_TOLERANCE = 0.01;

  // The model's update is exact for a static input and its fastest time
  // constant is about 3.4 ps, so a 20 ps step reads the output at ready
  // within a few ppm of the default 0.25 ps step, in an eightieth of the time.
  localparam real STEP_PS = 20.0;

  localparam int RANDOM_EDGES = 150;
  localparam int WAIT_LIMIT = 64;

  typedef enum {
    POWER_DOWN,
    COUNT,
    RUN,
    SHUTDOWN
  } phase_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       req = 1'b0;
  logic [3:0] ready_cycles = 4'd0;
  logic       bias_en;
  logic       clk_en;
  logic       ready;

  real inp = PIN_CM + 0.5 * INPUT_V;
  real inn = PIN_CM - 0.5 * INPUT_V;
  real ckp = PIN_CM + 0.5 * CLOCK_SWING;
  real ckn = PIN_CM - 0.5 * CLOCK_SWING;
  real outp;
  real outn;

  sitar_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .req(req),
      .ready_cycles(ready_cycles),
      .bias_en(bias_en),
      .clk_en(clk_en),
      .ready(ready)
  );

  // clock held in track
  sitar_model #(
      .STEP_PS(STEP_PS)
  ) model (
      .inp(inp),
      .inn(inn),
      .ckp(ckp),
      .ckn(ckn),
      .en_bias(bias_en),
      .en_clk(clk_en),
      .outp(outp),
      .outn(outn)
  );

  always #5 clk = ~clk;

  // results
  int checks = 0;
  int failures = 0;
  int target;
  real settled;
  logic armed = 1'b0;
  int seed = 11;

  // reference of the specified behaviour
  phase_t phase = POWER_DOWN;
  phase_t shutdown_from = POWER_DOWN;
  int age = 0;
  int edges_since_shutdown = 0;
  logic restarting = 1'b0;
  logic [1:0] seen = 2'b00;
  logic decided;

  // outputs at the previous edge
  int edge_number = 0;
  int bias_rise_edge = -100;
  logic last_bias = 1'b0;
  logic last_clk = 1'b0;
  logic last_ready = 1'b0;

  // coverage of the current ready_cycles
  int abort_at_age[1:16];
  int falls_in_run;
  int returns_in_shutdown;
  int restarts_from_count;
  int restarts_from_run;
  int resets_in[4];
  int resets_in_synchronizer;
  int ready_rises;

  function automatic void fail(input string check, input string detail);
    failures++;
    $display("FAIL %s: ready_cycles %0d at %0.1f ns, %s", check, ready_cycles, $realtime, detail);
  endfunction

  function automatic void expect_bit(input string check, input string name, input logic actual,
                                     input logic expected);
    checks++;
    if (actual !== expected) fail(check, $sformatf("%s is %b, expected %b", name, actual, expected));
  endfunction

  function automatic void expect_outputs(input string check, input logic bias, input logic clock,
                                         input logic rdy);
    expect_bit(check, "bias_en", bias_en, bias);
    expect_bit(check, "clk_en", clk_en, clock);
    expect_bit(check, "ready", ready, rdy);
  endfunction

  function automatic void expect_true(input string check, input logic condition, input string detail);
    checks++;
    if (condition !== 1'b1) fail(check, detail);
  endfunction

  function automatic void forget_outputs();
    last_bias = 1'b0;
    last_clk = 1'b0;
    last_ready = 1'b0;
    bias_rise_edge = -100;
  endfunction

  // Step the reference by one edge, then compare the sequencer with it.
  // Every mismatch is named after the rule that the edge exercises.
  function automatic void check_reference();
    string rule;
    string ready_rule;
    logic counting = 1'b0;
    logic bias, clock, rdy;

    case (phase)
      POWER_DOWN: begin
        if (edges_since_shutdown == 1 && decided) restarting = 1'b1;
        else if (!decided) restarting = 1'b0;
        rule = decided ? "release_order" : "steady_state";
        if (decided) begin
          phase = COUNT;
          age = 0;
        end
      end

      COUNT: begin
        age++;
        if (!decided) begin
          abort_at_age[age]++;
          shutdown_from = COUNT;
          phase = SHUTDOWN;
          rule = "power_down_order";
        end else begin
          if (age >= target) phase = RUN;
          rule = "release_order";
          counting = 1'b1;
        end
      end

      RUN: begin
        rule = "steady_state";
        if (!decided) begin
          falls_in_run++;
          shutdown_from = RUN;
          phase = SHUTDOWN;
          rule = "power_down_order";
        end
      end

      SHUTDOWN: begin
        phase = POWER_DOWN;
        edges_since_shutdown = 0;
        rule = "power_down_order";
        if (decided) begin
          returns_in_shutdown++;
          restarting = 1'b1;
        end
      end
    endcase
    edges_since_shutdown++;

    if (restarting && phase == COUNT && age == 0) begin
      if (shutdown_from == COUNT) restarts_from_count++;
      else restarts_from_run++;
    end
    if (counting) ready_rule = "ready_spacing";
    else ready_rule = rule;
    if (restarting) begin
      rule = "restart";
      ready_rule = "restart";
    end
    if (phase == RUN) restarting = 1'b0;

    bias  = (phase != POWER_DOWN);
    clock = (phase == RUN) || (phase == COUNT && age >= 1);
    rdy   = (phase == RUN);
    expect_bit(rule, "bias_en", bias_en, bias);
    expect_bit(rule, "clk_en", clk_en, clock);
    expect_bit(ready_rule, "ready", ready, rdy);
  endfunction

  // Rules read from the outputs alone, whatever the reference says
  function automatic void check_order();
    logic legal;

    legal = (!clk_en || bias_en) && (!ready || clk_en);
    expect_true("legal_outputs", legal,
                $sformatf("bias_en %b, clk_en %b, ready %b", bias_en, clk_en, ready));

    if (bias_en === 1'b1 && last_bias === 1'b0) begin
      bias_rise_edge = edge_number;
      expect_true("release_order", clk_en === 1'b0 && ready === 1'b0,
                  "clk_en or ready rose with bias_en");
    end

    if (clk_en === 1'b1 && last_clk === 1'b0)
      expect_true("release_order", edge_number == bias_rise_edge + 1,
                  $sformatf("clk_en rose %0d edge(s) after bias_en", edge_number - bias_rise_edge));

    if (ready === 1'b1 && last_ready === 1'b0) begin
      expect_true("ready_early", edge_number - bias_rise_edge >= 2 && last_clk === 1'b1,
                  $sformatf("ready rose %0d edge(s) after bias_en", edge_number - bias_rise_edge));
      expect_true("ready_spacing", edge_number - bias_rise_edge == target,
                  $sformatf("ready rose %0d edge(s) after bias_en, expected %0d",
                            edge_number - bias_rise_edge, target));
    end

    if (clk_en === 1'b0 && last_clk === 1'b1)
      expect_true("power_down_order", ready === 1'b0 && bias_en === 1'b1,
                  $sformatf("clk_en fell with ready %b and bias_en %b", ready, bias_en));

    if (bias_en === 1'b0 && last_bias === 1'b1)
      expect_true("power_down_order", last_clk === 1'b0 && last_ready === 1'b0,
                  "bias_en fell while clk_en or ready was high");

    last_bias = bias_en;
    last_clk = clk_en;
    last_ready = ready;
  endfunction

  // edge monitor, 1 ns after each rising edge
  always @(posedge clk) begin
    edge_number++;
    decided = seen[1];
    seen = rst_n ? {seen[0], req} : 2'b00;
    #1;
    if (armed) begin
      if (!rst_n) begin
        expect_outputs("reset_clear", 1'b0, 1'b0, 1'b0);
      end else begin
        check_reference();
        check_order();
      end
    end
  end

  // asynchronous reset
  always @(negedge rst_n) begin
    if (armed) begin
      resets_in[phase]++;
      if (phase == POWER_DOWN && seen != 2'b00) resets_in_synchronizer++;
    end
    phase = POWER_DOWN;
    restarting = 1'b0;
    edges_since_shutdown = 0;
    seen = 2'b00;
    forget_outputs();
    #0.1;
    if (armed) expect_outputs("reset_clear", 1'b0, 1'b0, 1'b0);
  end

  // settled output when ready rises
  always @(posedge ready) begin
    if (armed && rst_n) begin
      real held;
      held = outp - outn;
      ready_rises++;
      expect_true("ready_gain", held >= (1.0 - GAIN_TOLERANCE) * settled
                  && held <= (1.0 + GAIN_TOLERANCE) * settled,
                  $sformatf("output %0.5f V against %0.5f V settled", held, settled));
    end
  end

  // stimulus, 3 ns after an edge
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #3;
  endtask

  task automatic reset_for(input int count);
    rst_n = 1'b0;
    repeat (count) @(posedge clk);
    #2 rst_n = 1'b1;
    edges(1);
  endtask

  // The reference, never the sequencer, steers the stimulus
  task automatic until_phase(input phase_t wanted);
    int waited = 0;
    while (phase != wanted && waited < WAIT_LIMIT) begin
      edges(1);
      waited++;
    end
    if (phase != wanted) fail("stimulus", $sformatf("reference never reached %s", wanted.name()));
  endtask

  // Both wait four edges first, so the request has passed the synchronizer
  task automatic start();
    req = 1'b1;
    edges(4);
    until_phase(RUN);
  endtask

  task automatic stop();
    req = 1'b0;
    edges(4);
    until_phase(POWER_DOWN);
    edges(2);
  endtask

  function automatic void clear_coverage();
    foreach (abort_at_age[k]) abort_at_age[k] = 0;
    foreach (resets_in[k]) resets_in[k] = 0;
    falls_in_run = 0;
    returns_in_shutdown = 0;
    restarts_from_count = 0;
    restarts_from_run = 0;
    resets_in_synchronizer = 0;
    ready_rises = 0;
  endfunction

  function automatic void expect_seen(input string what, input int count);
    expect_true("coverage", count > 0, {what, " never happened"});
  endfunction

  function automatic void check_coverage();
    for (int k = 1; k <= target; k++) expect_seen($sformatf("a fall at bias age %0d", k), abort_at_age[k]);
    expect_seen("a fall in run", falls_in_run);
    expect_seen("a request back during the shutdown", returns_in_shutdown);
    expect_seen("a restart after a fall in the count", restarts_from_count);
    expect_seen("a restart after a fall in run", restarts_from_run);
    expect_seen("a reset in power-down", resets_in[POWER_DOWN]);
    expect_seen("a reset in the count", resets_in[COUNT]);
    expect_seen("a reset in run", resets_in[RUN]);
    expect_seen("a reset in the shutdown", resets_in[SHUTDOWN]);
    expect_seen("a reset with the request in the synchronizer", resets_in_synchronizer);
    expect_seen("ready rising", ready_rises);
  endfunction

  initial begin
    int draw;

    settled = model.GAIN * (INPUT_V + model.C3 * INPUT_V ** 3);
    #3;
    armed = 1'b1;

    for (int count = 0; count < 16; count++) begin
      ready_cycles = count[3:0];
      target = (count < 2) ? 2 : count;
      clear_coverage();

      // reset in power-down
      reset_for(2);
      edges(2);

      // requests in power-down: between two edges, and over one edge
      req = 1'b1;
      #4 req = 1'b0;
      edges(3);
      req = 1'b1;
      edges(1);
      stop();

      // wake, run with a glitch between two edges, shutdown
      start();
      edges(2);
      req = 1'b0;
      #4 req = 1'b1;
      edges(2);
      stop();

      // falls at every bias age, back in the shutdown or in power-down
      for (int age_at_fall = 1; age_at_fall <= target; age_at_fall++) begin
        for (int low = 1; low <= 2; low++) begin
          if (low == 2 && age_at_fall != 1 && age_at_fall != target) continue;
          req = 1'b1;
          edges(age_at_fall);
          req = 1'b0;
          edges(low);
          start();
          edges(2);
          stop();
        end
      end

      // falls in run, back in the shutdown or in power-down
      for (int low = 1; low <= 2; low++) begin
        start();
        edges(2);
        req = 1'b0;
        edges(low);
        start();
        edges(2);
        stop();
      end

      // resets with the request in the synchronizer, in the count, in run
      // and in the shutdown, where a request held through reset wakes again
      req = 1'b1;
      edges(1);
      reset_for(2);
      start();
      stop();

      req = 1'b1;
      edges(3);
      reset_for(1);
      start();
      stop();

      req = 1'b1;
      edges(2 + target);
      reset_for(2);
      start();
      stop();

      start();
      edges(1);
      reset_for(1);
      start();
      stop();

      start();
      req = 1'b0;
      until_phase(SHUTDOWN);
      reset_for(1);
      edges(3);

      // random requests and resets
      for (int step = 0; step < RANDOM_EDGES; step++) begin
        draw = $unsigned($random(seed)) % 32;
        if (draw < 8) req = ~req;
        else if (draw == 8) reset_for(1 + $unsigned($random(seed)) % 2);
        edges(1);
      end
      stop();

      check_coverage();
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
