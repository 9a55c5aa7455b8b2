// Serial trim register of the cocshaper channel.
//
// The tester shifts a 5-bit code into a shift register on rising edges of sclk,
// most significant bit first, and copies it to trim[4:0] with one rising edge of
// sclk while load is high; the shift register holds its word during that edge.
// sdo is the shift register's top bit, so the five bits shifted out ahead of the
// next word read back the code last loaded. An asynchronous low rst_n sets both
// registers to the nominal code 16.

`timescale 1ns / 1ps

module trim_reg (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       load,
    input  logic       rst_n,
    output logic       sdo,
    output logic [4:0] trim
);

  localparam logic [4:0] NominalCode = 5'd16;

  logic [4:0] shift;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      shift <= NominalCode;
      trim  <= NominalCode;
    end else if (load) begin
      trim <= shift;
    end else begin
      shift <= {shift[3:0], sdi};
    end
  end

  assign sdo = shift[4];

endmodule
