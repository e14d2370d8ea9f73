// Power-up sequencer for the SITAR track-and-hold on the 100 MHz system clock.
// A request releases the bias, then the clock buffer one cycle later, and
// raises ready after ready_cycles cycles of bias (counts below 2 give 2, so
// ready never rises before the clock has run for a cycle). On a falling
// request ready and clk_en drop at the next edge and bias_en one edge after,
// so the switch bases are parked before the tails decay.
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
  logic [3:0] count;
  logic [3:0] target;

  // request synchronizer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) req_sync <= 2'b00;
    else req_sync <= {req_sync[0], req};
  end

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
          if (req_sync[1]) begin
            state   <= WAKE;
            count   <= 4'd0;
            bias_en <= 1'b1;
          end
        end

        WAKE: begin
          if (!req_sync[1]) begin
            state  <= STOP;
            clk_en <= 1'b0;
            ready  <= 1'b0;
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
          if (!req_sync[1]) begin
            state  <= STOP;
            clk_en <= 1'b0;
            ready  <= 1'b0;
          end
        end

        STOP: begin
          state   <= OFF;
          bias_en <= 1'b0;
        end

        default: state <= OFF;
      endcase
    end
  end

endmodule
