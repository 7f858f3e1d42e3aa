// ============================================================================
// spi_registers.sv    SPI register block in the SCK domain
// ============================================================================

`timescale 1ns / 1ps

module spi_registers
  import hebedge_pkg::*;
(
  input  logic       sck,
  input  logic       csn,
  input  logic       mosi,
  input  logic       rst_n,
  output logic       miso,

  output logic       mode,
  output logic [1:0] icp,
  output logic       search_enable,
  output logic       calibrate_enable,
  output logic       rerun,
  output logic [2:0] band,
  output logic [1:0] tap,
  output logic [6:0] trim_zero,
  output logic [6:0] trim_high,
  output logic [6:0] trim_low,

  input  logic [7:0] status,
  input  logic [7:0] codes,
  input  logic [6:0] trim_zero_now,
  input  logic [6:0] trim_high_now,
  input  logic [6:0] trim_low_now,
  input  logic [7:0] sequence_state
);

  // --------------------------------------------------------------------------
  // Addresses
  // --------------------------------------------------------------------------

  localparam logic [6:0] CONTROL        = 7'h00;
  localparam logic [6:0] START_CODES    = 7'h01;
  localparam logic [6:0] START_ZERO     = 7'h02;
  localparam logic [6:0] START_HIGH     = 7'h03;
  localparam logic [6:0] START_LOW      = 7'h04;
  localparam logic [6:0] STATUS         = 7'h08;
  localparam logic [6:0] CODES          = 7'h09;
  localparam logic [6:0] TRIM_ZERO      = 7'h0a;
  localparam logic [6:0] TRIM_HIGH      = 7'h0b;
  localparam logic [6:0] TRIM_LOW       = 7'h0c;
  localparam logic [6:0] SEQUENCE       = 7'h0d;

  // --------------------------------------------------------------------------
  // Reset in the SCK domain
  // --------------------------------------------------------------------------

  // SCK runs only inside frames, so the release waits for the first two rises
  // of the first frame, well ahead of its write on the sixteenth.
  logic sck_rst_n;

  reset_synchroniser u_reset (
    .clk   (sck),
    .rst_n,
    .q_n   (sck_rst_n)
  );

  // --------------------------------------------------------------------------
  // Shift register, reset by CSN between frames
  // --------------------------------------------------------------------------

  logic [4:0]  bits;
  logic [14:0] shift;
  logic [7:0]  out;
  logic        miso_q;

  // CSN is driven by the master in the SCK frame and falls half an SCK period
  // before the first rise, so it serves as the frame reset without a
  // synchroniser, which would cost the frame its first two bits.
  always_ff @(posedge sck or posedge csn)
    if (csn) begin
      bits  <= '0;
      shift <= '0;
    end else begin
      if (bits != 5'd16)
        bits <= bits + 1'b1;
      shift <= {shift[13:0], mosi};
    end

  // --------------------------------------------------------------------------
  // Status from the REF0 domain
  // --------------------------------------------------------------------------

  // Each bit comes from a flop of the REF0 or FBCLK domain and passes two SCK
  // rises before the data phase of a frame begins. The codes, trims and state
  // change at most once in a REF0 cycle and are read as quasi-static.
  logic [7:0] status_s;
  logic [7:0] codes_s;
  logic [6:0] zero_s;
  logic [6:0] high_s;
  logic [6:0] low_s;
  logic [7:0] sequence_s;

  synchroniser #(.WIDTH(45)) u_status (
    .clk   (sck),
    .rst_n (sck_rst_n),
    .d     ({status, codes, trim_zero_now, trim_high_now, trim_low_now, sequence_state}),
    .q     ({status_s, codes_s, zero_s, high_s, low_s, sequence_s})
  );

  // --------------------------------------------------------------------------
  // Read data, shifted out on SCK falls
  // --------------------------------------------------------------------------

  logic [6:0] address;
  logic [7:0] read_data;

  assign address = shift[6:0];

  always_comb
    case (address)
      CONTROL:     read_data = {3'b000, calibrate_enable, search_enable, icp, mode};
      START_CODES: read_data = {2'b00, tap, 1'b0, band};
      START_ZERO:  read_data = {1'b0, trim_zero};
      START_HIGH:  read_data = {1'b0, trim_high};
      START_LOW:   read_data = {1'b0, trim_low};
      STATUS:      read_data = status_s;
      CODES:       read_data = codes_s;
      TRIM_ZERO:   read_data = {1'b0, zero_s};
      TRIM_HIGH:   read_data = {1'b0, high_s};
      TRIM_LOW:    read_data = {1'b0, low_s};
      SEQUENCE:    read_data = sequence_s;
      default:     read_data = '0;
    endcase

  always_ff @(negedge sck or posedge csn)
    if (csn) begin
      out    <= '0;
      miso_q <= 1'b0;
    end else if (bits == 5'd8) begin
      miso_q <= read_data[7];
      out    <= {read_data[6:0], 1'b0};
    end else begin
      miso_q <= out[7];
      out    <= {out[6:0], 1'b0};
    end

  assign miso = miso_q && !csn;

  // --------------------------------------------------------------------------
  // Writes on the sixteenth SCK rise
  // --------------------------------------------------------------------------

  logic       write;
  logic [6:0] write_address;
  logic [7:0] write_data;

  assign write         = (bits == 5'd15) && shift[14];
  assign write_address = shift[13:7];
  assign write_data    = {shift[6:0], mosi};

  always_ff @(posedge sck or negedge sck_rst_n)
    if (!sck_rst_n) begin
      mode             <= 1'b1;
      icp              <= ICP_RESET;
      search_enable    <= 1'b1;
      calibrate_enable <= 1'b1;
      rerun            <= 1'b0;
      band             <= BAND_RESET;
      tap              <= TAP_RESET;
      trim_zero        <= TRIM_RESET;
      trim_high        <= TRIM_RESET;
      trim_low         <= TRIM_RESET;
    end else if (write && !csn) begin
      case (write_address)
        CONTROL: begin
          mode             <= write_data[0];
          icp              <= write_data[2:1];
          search_enable    <= write_data[3];
          calibrate_enable <= write_data[4];
          if (write_data[5])
            rerun <= !rerun;
        end
        START_CODES: begin
          band <= write_data[2:0];
          tap  <= write_data[5:4];
        end
        START_ZERO: trim_zero <= write_data[6:0];
        START_HIGH: trim_high <= write_data[6:0];
        START_LOW:  trim_low  <= write_data[6:0];
        default: ;
      endcase
    end

endmodule
