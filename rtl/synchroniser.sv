// ============================================================================
// synchroniser.sv    two-flop synchronisers for data and reset
// ============================================================================

`timescale 1ns / 1ps

module synchroniser #(
  parameter int          WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage <= RESET;
      q     <= RESET;
    end else begin
      stage <= d;
      q     <= stage;
    end

endmodule

module reset_synchroniser (
  input  logic clk,
  input  logic rst_n,
  output logic q_n
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage <= 1'b0;
      q_n   <= 1'b0;
    end else begin
      stage <= 1'b1;
      q_n   <= stage;
    end

endmodule
