// March C- on the model

`timescale 1ns / 1ps

module march_tb #(
    parameter real VDD_V          = 1.8,
    parameter real R_CELL_KOHM    = 30.0,
    parameter real C_BL_FF        = 13.0,
    parameter real C_BLBL_FF      = 0.9,
    parameter real C_SA_FF        = 15.0,
    parameter real T50_NS         = 0.60,
    parameter real T_SAE0_NS      = 0.50,
    parameter real T_SAE1_NS      = 0.56,
    parameter real T_SAE2_NS      = 0.62,
    parameter real T_SAE3_NS      = 0.68,
    parameter real T_SAE4_NS      = 0.74,
    parameter real T_SAE5_NS      = 0.80,
    parameter real T_SAE6_NS      = 0.86,
    parameter real T_SAE7_NS      = 0.92,
    parameter real OFFSET_MV      = 0.0,
    parameter real OFFSET_ONE_MV  = 60.0,
    parameter real OFFSET_ZERO_MV = -60.0,
    parameter real TAU_RESOLVE_NS = 0.05,
    parameter real T_OUT_NS       = 0.30
);

  localparam real PERIOD_NS = 10.0;

  logic clk = 1'b0;
  logic ce = 1'b0;
  logic we = 1'b0;
  logic [4:0] a = '0;
  logic [7:0] d = '0;
  logic [2:0] trim = 3'd4;
  logic margin = 1'b0;
  logic [7:0] q;

  sram32x8_model #(
      .VDD_V(VDD_V),
      .R_CELL_KOHM(R_CELL_KOHM),
      .C_BL_FF(C_BL_FF),
      .C_BLBL_FF(C_BLBL_FF),
      .C_SA_FF(C_SA_FF),
      .T50_NS(T50_NS),
      .T_SAE0_NS(T_SAE0_NS),
      .T_SAE1_NS(T_SAE1_NS),
      .T_SAE2_NS(T_SAE2_NS),
      .T_SAE3_NS(T_SAE3_NS),
      .T_SAE4_NS(T_SAE4_NS),
      .T_SAE5_NS(T_SAE5_NS),
      .T_SAE6_NS(T_SAE6_NS),
      .T_SAE7_NS(T_SAE7_NS),
      .OFFSET_MV(OFFSET_MV),
      .OFFSET_ONE_MV(OFFSET_ONE_MV),
      .OFFSET_ZERO_MV(OFFSET_ZERO_MV),
      .TAU_RESOLVE_NS(TAU_RESOLVE_NS),
      .T_OUT_NS(T_OUT_NS)
  ) dut (.*);

  // Rise at half period, as the transistor benches do
  always #(PERIOD_NS / 2) clk = ~clk;

  localparam logic [7:0] ZERO = 8'h00;
  localparam logic [7:0] ONE  = 8'hFF;

  int errors = 0;
  int reads = 0;

  task automatic write_word(input logic [4:0] word, input logic [7:0] data);
    @(negedge clk);
    ce = 1'b1;
    we = 1'b1;
    a = word;
    d = data;
    @(posedge clk);
  endtask

  task automatic read_word(input logic [4:0] word, input logic [7:0] expected);
    @(negedge clk);
    ce = 1'b1;
    we = 1'b0;
    a = word;
    @(posedge clk);

    // Sample q just before clk falls and count every wrong bit
    #(PERIOD_NS / 2 - 0.01);
    for (int i = 0; i < 8; i++)
      if (q[i] !== expected[i])
        errors++;
    reads++;
  endtask

  initial begin
    // up(w0)
    for (int word = 0; word < 32; word++)
      write_word(word[4:0], ZERO);

    // up(r0, w1)
    for (int word = 0; word < 32; word++) begin
      read_word(word[4:0], ZERO);
      write_word(word[4:0], ONE);
    end

    // up(r1, w0)
    for (int word = 0; word < 32; word++) begin
      read_word(word[4:0], ONE);
      write_word(word[4:0], ZERO);
    end

    // down(r0, w1)
    for (int word = 31; word >= 0; word--) begin
      read_word(word[4:0], ZERO);
      write_word(word[4:0], ONE);
    end

    // down(r1, w0)
    for (int word = 31; word >= 0; word--) begin
      read_word(word[4:0], ONE);
      write_word(word[4:0], ZERO);
    end

    // up(r0)
    for (int word = 0; word < 32; word++)
      read_word(word[4:0], ZERO);

    // Echo the parameters for the script to check
    $display("param VDD_V %.9g", VDD_V);
    $display("param R_CELL_KOHM %.9g", R_CELL_KOHM);
    $display("param C_BL_FF %.9g", C_BL_FF);
    $display("param C_BLBL_FF %.9g", C_BLBL_FF);
    $display("param C_SA_FF %.9g", C_SA_FF);
    $display("param T50_NS %.9g", T50_NS);
    $display("param T_SAE0_NS %.9g", T_SAE0_NS);
    $display("param T_SAE1_NS %.9g", T_SAE1_NS);
    $display("param T_SAE2_NS %.9g", T_SAE2_NS);
    $display("param T_SAE3_NS %.9g", T_SAE3_NS);
    $display("param T_SAE4_NS %.9g", T_SAE4_NS);
    $display("param T_SAE5_NS %.9g", T_SAE5_NS);
    $display("param T_SAE6_NS %.9g", T_SAE6_NS);
    $display("param T_SAE7_NS %.9g", T_SAE7_NS);
    $display("param OFFSET_MV %.9g", OFFSET_MV);
    $display("param OFFSET_ONE_MV %.9g", OFFSET_ONE_MV);
    $display("param OFFSET_ZERO_MV %.9g", OFFSET_ZERO_MV);
    $display("param TAU_RESOLVE_NS %.9g", TAU_RESOLVE_NS);
    $display("param T_OUT_NS %.9g", T_OUT_NS);

    $display("result errors %0d", errors);
    $display("result reads %0d", reads);
    $finish;
  end

endmodule
