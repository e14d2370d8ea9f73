// Reset test of the sequencer, failing on any unknown or floating output
`timescale 1ns / 1ps

module sitar_seq_reset_tb;

  localparam int EDGES_AFTER_RELEASE = 24;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       req = 1'bx;
  logic [3:0] ready_cycles = 4'bxxxx;
  logic       bias_en;
  logic       clk_en;
  logic       ready;

  sitar_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .req(req),
      .ready_cycles(ready_cycles),
      .bias_en(bias_en),
      .clk_en(clk_en),
      .ready(ready)
  );

  always #5 clk = ~clk;

  int samples = 0;
  int unknown_outputs = 0;

  function automatic void check_output(input string name, input logic value, input string when);
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("UNKNOWN %s: %b at %0.1f ns, %s", name, value, $realtime, when);
    end
  endfunction

  function automatic void sample(input string when);
    samples++;
    check_output("bias_en", bias_en, when);
    check_output("clk_en", clk_en, when);
    check_output("ready", ready, when);
  endfunction

  // Reset is asserted 3 ns after an edge and checked at once, at every edge
  // while it is held, at its release 2 ns after an edge and at every edge
  // after, by when a request held high has reached run.
  task automatic reset_and_run(input int hold, input logic request_after, input int cycles_after,
                               input string when);
    rst_n = 1'b0;
    #0.1 sample({"at reset assertion ", when});
    repeat (hold) begin
      @(posedge clk);
      #1 sample({"in reset ", when});
    end
    req = request_after;
    ready_cycles = cycles_after[3:0];
    #1 rst_n = 1'b1;
    #0.1 sample({"at reset release ", when});
    repeat (EDGES_AFTER_RELEASE) begin
      @(posedge clk);
      #1 sample({"after reset ", when});
    end
    #2;
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #3;
  endtask

  initial begin
    string when;

    // power-up: reset from unknown, with unknown inputs clocked into the flops
    edges(3);
    reset_and_run(2, 1'b0, 0, "from power-up with req and ready_cycles unknown");

    // unknown inputs clocked in out of reset, then reset with req still unknown
    req = 1'bx;
    ready_cycles = 4'bxxxx;
    edges(3);
    reset_and_run(2, 1'b1, 0, "with req unknown before and during reset");

    // floating inputs
    req = 1'bz;
    ready_cycles = 4'bzzzz;
    edges(3);
    reset_and_run(1, 1'b0, 0, "with req and ready_cycles floating before reset");

    // reset in every state, at every count
    for (int count = 0; count < 16; count++) begin
      ready_cycles = count[3:0];
      when = $sformatf("ready_cycles %0d", count);

      req = 1'b1;
      edges(1);
      reset_and_run(1, 1'b1, count, {"in the synchronizer, ", when});

      req = 1'b0;
      edges(6);
      req = 1'b1;
      edges(2 + (count < 2 ? 2 : count));
      reset_and_run(2, 1'b1, count, {"in the count, ", when});

      edges(2);
      reset_and_run(1, 1'b1, count, {"in run, ", when});

      req = 1'b0;
      edges(3);
      reset_and_run(1, 1'b0, count, {"in the shutdown, ", when});

      reset_and_run(1, 1'b0, count, {"in power-down, ", when});
    end

    // reset asserted and released with the clock stopped
    req = 1'b1;
    edges(20);
    force clk = 1'b0;
    #2 rst_n = 1'b0;
    #0.1 sample("at reset assertion with the clock stopped");
    #20 rst_n = 1'b1;
    #0.1 sample("at reset release with the clock stopped");
    #20 release clk;
    repeat (EDGES_AFTER_RELEASE) begin
      @(posedge clk);
      #1 sample("after reset with the clock stopped");
    end

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
