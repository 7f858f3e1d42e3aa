// ============================================================================
// digital.v    behavioural pattern divider for loop bring-up
// ============================================================================
// Each module has one input vector and one output vector, because ngspice's
// Verilator wrapper orders ports its own way.

`timescale 1ps/1ps

// ----------------------------------------------------------------------------
// Pattern divider: in = {rstb, ref0, sync, mode, clk}
// out = {fbclk, i5, i4, i3, i2, i1, i0, div}
// ----------------------------------------------------------------------------

module divider_model (input [4:0] in, output [7:0] out);
   wire clk  = in[0];
   wire mode = in[1];
   wire sync = in[2];
   wire ref0 = in[3];
   wire rstb = in[4];

   reg       div;
   reg [5:0] index;
   reg [2:0] segment;
   reg [4:0] count;
   reg       done, request, taken;

   wire       long_gap = (segment == 1) || (segment == 4);
   wire [4:0] length   = long_gap ? (mode ? 5'd16 : 5'd12) : (mode ? 5'd4 : 5'd3);
   wire [4:0] middle   = (length + 5'd1) >> 1;

   initial begin
      div = 0; index = 6'b000001; segment = 0; count = 0; done = 0; request = 0; taken = 0;
   end

   // one-shot restart at the first ref0 rise after sync
   always @(posedge ref0 or negedge sync)
      if (!sync)
         done <= 0;
      else if (!done) begin
         request <= !request;
         done    <= 1;
      end

   always @(posedge clk or negedge rstb)
      if (!rstb) begin
         div     <= 0;
         index   <= 6'b000001;
         segment <= 0;
         count   <= 0;
      end else if (request != taken) begin
         taken   <= request;
         div     <= 1;
         index   <= 6'b000001;
         segment <= 0;
         count   <= 1;
      end else begin
         if (count + 5'd1 == length) begin
            count   <= 0;
            segment <= (segment == 3'd5) ? 3'd0 : segment + 3'd1;
            div     <= 1;
         end else begin
            count <= count + 5'd1;
         end
         if (count + 5'd1 == middle) begin
            div   <= 0;
            index <= {index[4:0], index[5]};
         end
      end

   assign out = {index[0], index, div};
endmodule
