// Random testbench of the trim register against a bit-queue model

`timescale 1ns / 1ps

module trim_reg_tb;

  localparam int Seed = 20240611;
  localparam int Transactions = 4000;
  localparam real HalfPeriod = 50.0;
  localparam logic [4:0] NominalCode = 5'd16;

  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic load = 1'b0;
  logic rst_n = 1'b1;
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

  // Reference model
  // The model keeps the last five bits received as a queue, oldest first, and the
  // loaded code as an integer, so it shares no shift logic with the register.
  bit received[$];
  int loaded_code;

  function automatic int queue_code();
    int code = 0;
    foreach (received[i]) code = code * 2 + received[i];
    return code;
  endfunction

  function automatic void model_reset();
    received.delete();
    for (int i = 4; i >= 0; i--) received.push_back(NominalCode[i]);
    loaded_code = NominalCode;
  endfunction

  function automatic void model_clock(bit data, bit load_value);
    if (load_value) begin
      loaded_code = queue_code();
    end else begin
      received.push_back(data);
      void'(received.pop_front());
    end
  endfunction

  // Comparison
  int seed = Seed;
  int failures = 0;
  int cycles = 0;
  int checks = 0;

  function automatic void compare(string where);
    logic expected_sdo;
    logic [4:0] expected_trim;
    expected_sdo  = received[0];
    expected_trim = loaded_code[4:0];
    checks++;
    if (trim !== expected_trim || sdo !== expected_sdo) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0t (%s): trim %b sdo %b, expected trim %b sdo %b", $time, where,
                 trim, sdo, expected_trim, expected_sdo);
    end
  endfunction

  // One sclk period. Inputs change half a period ahead of the rising edge, and the
  // outputs are checked a quarter period after it.
  task automatic clock(bit data, bit load_value);
    sdi  = data;
    load = load_value;
    #(HalfPeriod) sclk = 1'b1;
    if (rst_n) model_clock(data, load_value);
    cycles++;
    #(HalfPeriod / 2) compare("after sclk");
    #(HalfPeriod / 2) sclk = 1'b0;
  endtask

  task automatic shift_bits(int count);
    repeat (count) clock(1'($random(seed)), 1'b0);
  endtask

  task automatic shift_word(logic [4:0] code);
    for (int i = 4; i >= 0; i--) clock(code[i], 1'b0);
  endtask

  // Reset pulse in the low phase of sclk, released a quarter period before the
  // next rising edge so that recovery is never in question.
  task automatic reset_pulse(bit clock_during_reset);
    #(HalfPeriod / 4) rst_n = 1'b0;
    model_reset();
    #1 compare("reset asserted");
    if (clock_during_reset) begin
      clock(1'($random(seed)), 1'($random(seed)));
      compare("clocked in reset");
    end
    #(HalfPeriod / 4) rst_n = 1'b1;
    #(HalfPeriod / 4) compare("reset released");
  endtask

  // Scenario counts
  int full_loads = 0;
  int partial_loads = 0;
  int back_to_back_loads = 0;
  int resets_mid_shift = 0;
  int resets_clocked = 0;
  int readbacks = 0;
  int idle_runs = 0;

  // Shifts a new word and checks that sdo gives back the code last loaded, MSB first
  task automatic read_back(logic [4:0] expected);
    logic [4:0] seen;
    for (int i = 4; i >= 0; i--) begin
      seen[i] = sdo;
      clock(1'($random(seed)), 1'b0);
    end
    readbacks++;
    if (seen !== expected) begin
      failures++;
      if (failures <= 10) $display("read-back at %0t gave %b, expected %b", $time, seen, expected);
    end
  endtask

  initial begin
    int choice;
    logic [4:0] code;

    // %t prints in the finest precision of the design (ps) unless told otherwise
    $timeformat(-9, 0, " ns", 0);

    rst_n = 1'b0;
    model_reset();
    #(HalfPeriod) rst_n = 1'b1;
    #(HalfPeriod / 2) compare("first reset");

    repeat (Transactions) begin
      choice = $unsigned($random(seed)) % 7;
      code   = 5'($random(seed));
      case (choice)
        0: begin
          shift_word(code);
          clock(1'($random(seed)), 1'b1);
          full_loads++;
        end
        1: begin
          shift_bits(1 + $unsigned($random(seed)) % 4);
          clock(1'($random(seed)), 1'b1);
          partial_loads++;
        end
        2: begin
          shift_word(code);
          repeat (2 + $unsigned($random(seed)) % 3) clock(1'($random(seed)), 1'b1);
          back_to_back_loads++;
        end
        3: begin
          shift_bits($unsigned($random(seed)) % 5);
          reset_pulse(1'b0);
          read_back(NominalCode);
          resets_mid_shift++;
        end
        4: begin
          shift_bits(1 + $unsigned($random(seed)) % 4);
          reset_pulse(1'b1);
          resets_clocked++;
        end
        5: begin
          shift_word(code);
          clock(1'($random(seed)), 1'b1);
          read_back(code);
        end
        default: begin
          shift_bits(1 + $unsigned($random(seed)) % 8);
          idle_runs++;
        end
      endcase
    end

    $display("cycles = %0d", cycles);
    $display("checks = %0d", checks);
    $display("full_loads = %0d", full_loads);
    $display("partial_loads = %0d", partial_loads);
    $display("back_to_back_loads = %0d", back_to_back_loads);
    $display("resets_mid_shift = %0d", resets_mid_shift);
    $display("resets_clocked = %0d", resets_clocked);
    $display("readbacks = %0d", readbacks);
    $display("idle_runs = %0d", idle_runs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
