// Unknown outputs of the trim register after reset from unknown inputs

`timescale 1ns / 1ps

module trim_reg_reset_tb;

  localparam real HalfPeriod = 50.0;

  logic sclk = 1'bx;
  logic sdi = 1'bx;
  logic load = 1'bx;
  logic rst_n = 1'bx;
  logic sdo;
  logic [4:0] trim;

  trim_reg dut (
      .sclk (sclk),
      .sdi  (sdi),
      .load (load),
      .rst_n(rst_n),
      .sdo  (sdo),
      .trim (trim)
  );

  int unknown_outputs = 0;
  int samples = 0;

  function automatic void sample(string where);
    logic [5:0] outputs;
    outputs = {sdo, trim};
    samples++;
    foreach (outputs[i]) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown output bit %0d (%b) at %0t, %s", i, outputs, $time, where);
      end
    end
  endfunction

  task automatic clock(logic data, logic load_value);
    sdi  = data;
    load = load_value;
    #(HalfPeriod) sclk = 1'b1;
    #(HalfPeriod / 2) sample("after sclk");
    #(HalfPeriod / 2) sclk = 1'b0;
  endtask

  initial begin
    // %t prints in the finest precision of the design (ps) unless told otherwise
    $timeformat(-9, 0, " ns", 0);

    // reset from power-up with every other input still unknown
    #(HalfPeriod) rst_n = 1'b0;
    #1 sample("reset asserted");

    // sclk moving under reset, sdi and load unknown
    repeat (2) begin
      #(HalfPeriod) sclk = 1'b1;
      #1 sample("sclk high in reset");
      #(HalfPeriod) sclk = 1'b0;
      #1 sample("sclk low in reset");
    end
    #(HalfPeriod) sclk = 1'bx;
    #1 sample("sclk unknown in reset");
    #(HalfPeriod) sclk = 1'b0;

    // defined inputs, then release
    sdi  = 1'b0;
    load = 1'b0;
    #(HalfPeriod) rst_n = 1'b1;
    #(HalfPeriod / 2) sample("reset released");

    // shifts, a load and a read-back with defined inputs
    clock(1'b1, 1'b0);
    clock(1'b0, 1'b0);
    clock(1'b1, 1'b1);
    repeat (5) clock(1'b0, 1'b0);
    clock(1'b0, 1'b1);

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
