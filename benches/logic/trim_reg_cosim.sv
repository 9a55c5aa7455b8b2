// Trim register with its ports packed into one vector each way for ngspice's d_cosim

`timescale 1ns / 1ps

module trim_reg_cosim (
    input  logic [3:0] controls,
    output logic [5:0] outputs
);

  // d_cosim maps the first node of each list to the vector's top bit
  trim_reg register (
      .rst_n(controls[3]),
      .load (controls[2]),
      .sdi  (controls[1]),
      .sclk (controls[0]),
      .sdo  (outputs[5]),
      .trim (outputs[4:0])
  );

endmodule
