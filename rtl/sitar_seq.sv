// Power-up sequencer of the SITAR track-and-hold, on the 100 MHz system clock.
// Once the synchronized request is seen, bias_en rises, clk_en follows one
// cycle later and ready rises max(ready_cycles, 2) cycles after bias_en, so
// the clock buffer has always run for a cycle before ready. When the request
// falls, ready and clk_en drop at the next edge and bias_en one edge later,
// and a request that falls and returns during the count or the shutdown still
// takes the macro through at least one cycle of power-down before bias_en
// rises again and the count restarts from zero.
`timescale 1ns / 1ps

module sitar_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       req,
    input  logic [3:0] ready_cycles,
    output logic       bias_en,
    output logic       clk_en,
    output logic       ready
);

  typedef enum logic [1:0] {
    OFF,
    WAKE,
    RUN,
    STOP
  } state_t;

  state_t     state;
  logic [1:0] req_sync;
  logic       request;
  logic [3:0] count;
  logic [3:0] target;

  // Request synchronizer. rst_n needs no synchronizer of its own, because
  // reset leaves req_sync at zero and at the first edge after release every
  // flop except req_sync[0], the synchronizer's first stage, keeps its reset
  // value.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) req_sync <= 2'b00;
    else req_sync <= {req_sync[0], req};
  end

  assign request = req_sync[1];

  // counts below 2 give 2
  assign target = (ready_cycles < 4'd2) ? 4'd2 : ready_cycles;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= OFF;
      count   <= 4'd0;
      bias_en <= 1'b0;
      clk_en  <= 1'b0;
      ready   <= 1'b0;
    end else begin
      case (state)
        OFF: begin
          if (request) begin
            state   <= WAKE;
            count   <= 4'd0;
            bias_en <= 1'b1;
          end
        end

        // count + 1 cycles of bias at this edge
        WAKE: begin
          if (!request) begin
            state  <= STOP;
            clk_en <= 1'b0;
          end else begin
            clk_en <= 1'b1;
            count  <= count + 4'd1;
            if (count + 4'd1 >= target) begin
              state <= RUN;
              ready <= 1'b1;
            end
          end
        end

        RUN: begin
          if (!request) begin
            state  <= STOP;
            clk_en <= 1'b0;
            ready  <= 1'b0;
          end
        end

        // The request is not looked at here. A request that has returned
        // waits in OFF for one cycle with every output low.
        STOP: begin
          state   <= OFF;
          bias_en <= 1'b0;
        end
      endcase
    end
  end

endmodule
