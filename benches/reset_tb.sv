// Reset test of the test-mode controller

`timescale 1ns / 1ps

module reset_tb;

  localparam int WIDTH = 29;
  localparam int REGISTER_WIDTH = 50;
  localparam real HALF_PERIOD = 3.5;

  logic       clk;
  logic       rst_n;
  logic       tm;
  logic       tm_start;
  logic [4:0] a_in;
  logic [7:0] d_in;
  logic       we_in;
  logic       ce_in;
  logic [2:0] trim_in;
  logic [7:0] q;

  logic [4:0] a;
  logic [7:0] d;
  logic       we;
  logic       ce;
  logic [2:0] trim;
  logic       margin;
  logic [2:0] code;
  logic [2:0] fail_code;
  logic       done;
  logic       none_failed;
  logic       guard_lost;
  logic       all_failed;

  logic [WIDTH-1:0] unknown;
  logic [REGISTER_WIDTH-1:0] unknown_registers;
  bit               clock_on;

  sram32x8_tmctl dut (.*);

  wire [WIDTH-1:0] outputs = {a, d, we, ce, trim, margin, code, fail_code,
                              done, none_failed, guard_lost, all_failed};

  // Inner registers, which reach the outputs only in a search
  wire [REGISTER_WIDTH-1:0] registers = {
      dut.state, dut.start_seen, dut.word, dut.read_code, dut.pending, dut.pending_ones,
      dut.pending_last, dut.pending_code, dut.tm_sync, dut.start_sync, dut.q_sample, dut.check,
      dut.check_ones, dut.check_last, dut.check_code, dut.test_a, dut.test_d, dut.test_we,
      dut.test_ce, dut.test_trim, dut.test_margin};

  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  // Mark every output bit that is X or Z now
  task automatic sample(input string phase);
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown[bit_index] = 1'b1;
        count++;
      end
    end
    $display("reset_tb: %s, tm=%0b: %0d of %0d output bits unknown (%b)",
             phase, tm, count, WIDTH, outputs);

    // Mark the inner registers likewise
    count = 0;
    for (int bit_index = 0; bit_index < REGISTER_WIDTH; bit_index++) begin
      if (registers[bit_index] !== 1'b0 && registers[bit_index] !== 1'b1) begin
        unknown_registers[bit_index] = 1'b1;
        count++;
      end
    end
    $display("reset_tb: %s, tm=%0b: %0d of %0d register bits unknown (%b)",
             phase, tm, count, REGISTER_WIDTH, registers);
  endtask

  initial begin
    unknown  = '0;
    unknown_registers = '0;
    clock_on = 1'b0;

    // Drive every input, leaving reset unknown as at power-up
    clk      = 1'b1;
    tm       = 1'b1;
    tm_start = 1'b0;
    a_in     = 5'h15;
    d_in     = 8'h5a;
    we_in    = 1'b0;
    ce_in    = 1'b1;
    trim_in  = 3'd3;
    q        = 8'h00;

    // Assert reset with the clock stopped high
    #2 rst_n = 1'b0;
    #1 sample("reset asserted, no clock edge");
    tm = 1'b0;
    #1 sample("reset asserted, no clock edge");

    // Clock four cycles in reset
    tm = 1'b1;
    clock_on = 1'b1;
    #(8 * HALF_PERIOD);
    sample("reset asserted, four clock cycles");

    // Release reset between falling edges and idle four cycles
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    #(8 * HALF_PERIOD);
    sample("reset released, four clock cycles");
    tm = 1'b0;
    #(2 * HALF_PERIOD);
    sample("reset released, two clock cycles");

    $display("reset_tb: unknown_registers %0d of %0d (%b)", $countones(unknown_registers),
             REGISTER_WIDTH, unknown_registers);
    $display("reset_tb: unknown_outputs %0d of %0d (%b)", $countones(unknown), WIDTH, unknown);
    $finish;
  end

endmodule
