// ============================================================================
// synchroniser.sv    synchronisers for data, held words and reset
// ============================================================================

`timescale 1ns / 1ps

module synchroniser #(
  parameter int               WIDTH = 1,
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

// The source holds each word for longer than a clock period. A sample that
// straddled a change can mix the old and new words bit by bit, so a word is
// taken only when two successive resolved samples agree.
module word_synchroniser #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] resolved;
  logic [WIDTH-1:0] previous;

  synchroniser #(.WIDTH(WIDTH), .RESET(RESET)) u_stages (
    .clk,
    .rst_n,
    .d,
    .q (resolved)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= RESET;
      q        <= RESET;
    end else begin
      previous <= resolved;
      if (resolved == previous)
        q <= previous;
    end

endmodule

// Asserts at once and releases on the second clock rise after rst_n rises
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
