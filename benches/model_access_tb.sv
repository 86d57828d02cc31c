// Model access testbench

`timescale 1ns / 1ps

module model_access_tb #(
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
    parameter real T_OUT_NS       = 0.30,
    parameter int  TRIM_CODE      = 4,
    parameter bit  MARGIN_ON      = 1'b0,
    parameter bit  STRESS_READ    = 1'b1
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

  real changed_ns [0:7];
  real edge_ns;
  real worst_ns = 0.0;
  int errors = 0;
  int edges = 0;

  // Time each q change
  for (genvar i = 0; i < 8; i++) begin : watch
    always @(q[i]) changed_ns[i] = $realtime;
  end

  task automatic write_word(input logic [4:0] word, input logic [7:0] data);
    @(negedge clk);
    ce = 1'b1;
    we = 1'b1;
    a = word;
    d = data;
    margin = 1'b0;
    @(posedge clk);
  endtask

  // With margin high, d carries the expected word to stress each bit against it,
  // or its inverse
  task automatic read_word(input logic [4:0] word, input logic [7:0] expected, input bit timed);
    @(negedge clk);
    ce = 1'b1;
    we = 1'b0;
    a = word;
    d = STRESS_READ ? expected : ~expected;
    margin = MARGIN_ON;
    @(posedge clk);
    edge_ns = $realtime;

    // Sample q just before clk falls
    #(PERIOD_NS / 2 - 0.01);
    for (int i = 0; i < 8; i++) begin
      if (q[i] !== expected[i]) begin
        errors++;
      end else if (timed && changed_ns[i] >= edge_ns) begin
        edges++;
        if (changed_ns[i] - edge_ns > worst_ns)
          worst_ns = changed_ns[i] - edge_ns;
      end
    end
  endtask

  initial begin
    trim = TRIM_CODE[2:0];

    // Write row 15, then read it so that every q toggles both ways
    write_word(5'd30, 8'h00);
    write_word(5'd31, 8'hFF);
    read_word(5'd30, 8'h00, 1'b0);
    read_word(5'd31, 8'hFF, 1'b1);
    read_word(5'd30, 8'h00, 1'b1);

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
    $display("param TRIM_CODE %0d", TRIM_CODE);
    $display("param MARGIN_ON %0d", MARGIN_ON);
    $display("param STRESS_READ %0d", STRESS_READ);

    $display("result access_ns %.6f", worst_ns);
    $display("result edges %0d", edges);
    $display("result errors %0d", errors);
    $display("result vmax %.6f", dut.vmax);
    $display("result dv_usable_mv %.6f", dut.dv_usable_mv);
    $finish;
  end

endmodule
