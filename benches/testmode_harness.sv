// Test-mode harness for the ngspice testmode bench

module testmode_harness (
    input  logic [8:0]  from_deck,
    output logic [31:0] to_deck
);

  // Keep one input and one output vector because vlnggen reorders ports.
  // The output vector stays within 32 bits because d_cosim's Verilator shim
  // tests output bits with a 32-bit shift, so the results are paged.
  localparam int RESET_END    = 4;
  localparam int START_CYCLE  = 6;
  localparam int SEARCH_LIMIT = 84;
  localparam int PAGE_CYCLES  = 2;

  typedef enum logic [1:0] {SEARCH, AT_CODE, AT_FAIL, FINISHED} phase_t;

  wire       clk = from_deck[8];
  wire [7:0] q   = from_deck[7:0];

  logic [7:0] cycle;
  phase_t     phase;
  logic       rst_n;
  logic       tm;
  logic       tm_start;
  logic [4:0] a_in;
  logic [7:0] d_in;
  logic       ce_in;
  logic [2:0] trim_in;
  logic       force_margin;
  logic [3:0] step;
  logic       pending;
  logic       pending_ones;
  logic [6:0] errors_raw;
  logic [6:0] errors_fail;
  logic       margin_dropped;
  logic [3:0] page_step;

  // Start in reset with the test mode selected
  initial begin
    cycle          = 8'd0;
    phase          = SEARCH;
    rst_n          = 1'b0;
    tm             = 1'b1;
    tm_start       = 1'b0;
    a_in           = 5'd0;
    d_in           = 8'd0;
    ce_in          = 1'b0;
    trim_in        = 3'd4;
    force_margin   = 1'b0;
    step           = 4'd0;
    pending        = 1'b0;
    pending_ones   = 1'b0;
    errors_raw     = 7'd0;
    errors_fail    = 7'd0;
    margin_dropped = 1'b0;
    page_step      = 4'd0;
  end

  logic [4:0] a;
  logic [7:0] d;
  logic       we, ce, margin_out;
  logic [2:0] trim, code, fail_code;
  logic       done, none_failed, guard_lost, all_failed;

  sram32x8_tmctl controller (
      .clk, .rst_n, .tm, .tm_start, .a_in, .d_in, .we_in(1'b0), .ce_in,
      .trim_in, .q, .a, .d, .we, .ce, .trim, .margin(margin_out), .code,
      .fail_code, .done, .none_failed, .guard_lost, .all_failed);

  // Force margin high for the reads at fail_code. In normal mode the
  // controller holds margin low, and the repeat must see the built-in offset.
  wire margin = margin_out | force_margin;

  wire [7:0] expected = {8{pending_ones}};
  wire [7:0] mismatch = pending ? (q ^ expected) : 8'd0;
  wire [3:0] mismatch_bits = 4'(mismatch[0]) + 4'(mismatch[1]) + 4'(mismatch[2]) +
                             4'(mismatch[3]) + 4'(mismatch[4]) + 4'(mismatch[5]) +
                             4'(mismatch[6]) + 4'(mismatch[7]);

  // Report 255 unless the search ended on a failure with its guard step
  wire       guard_held    = done && !none_failed && !guard_lost && !all_failed &&
                             {1'b0, code} == {1'b0, fail_code} + 4'd2;
  wire [7:0] errors_at_code = guard_held ? {1'b0, errors_raw} : 8'd255;
  wire       fail_repeats  = errors_fail != 7'd0;

  // Step the bench on the falling edge, like the controller
  always_ff @(negedge clk) begin
    if (cycle != 8'd255)
      cycle <= cycle + 8'd1;
    rst_n    <= cycle >= 8'(RESET_END - 1);
    tm_start <= cycle == 8'(START_CYCLE - 1);

    // Check the read issued one cycle ago
    pending <= 1'b0;
    if (phase == AT_CODE)
      errors_raw <= errors_raw + 7'(mismatch_bits);
    if (phase == AT_FAIL)
      errors_fail <= errors_fail + 7'(mismatch_bits);

    case (phase)
      SEARCH: begin
        if (tm && ce && !we && !margin)
          margin_dropped <= 1'b1;
        if (done || cycle >= 8'(SEARCH_LIMIT)) begin
          phase   <= AT_CODE;
          tm      <= 1'b0;
          trim_in <= code;
          step    <= 4'd0;
        end
      end

      AT_CODE, AT_FAIL: begin
        // Read the stripe words 24 to 31, one a cycle, with the expected word on d
        if (step < 4'd8) begin
          a_in         <= {2'b11, step[2:0]};
          d_in         <= {8{step[0] ~^ step[2]}};
          ce_in        <= 1'b1;
          pending      <= 1'b1;
          pending_ones <= step[0] ~^ step[2];
          step         <= step + 4'd1;
        end else begin
          ce_in <= 1'b0;
          if (phase == AT_CODE) begin
            phase        <= AT_FAIL;
            trim_in      <= fail_code;
            force_margin <= 1'b1;
            step         <= 4'd0;
          end else begin
            phase <= FINISHED;
          end
        end
      end

      default: begin
        force_margin <= 1'b0;
        step         <= 4'd0;
        if (page_step != 4'(3 * PAGE_CYCLES))
          page_step <= page_step + 4'd1;
      end
    endcase
  end

  // Page the results once both phases are over, then blank the page bits.
  // Keep pages 2 and 3 last and together, because the deck stops when page1 falls.
  logic [1:0]  page;
  logic [10:0] report;
  always_comb begin
    page   = 2'd0;
    report = 11'd0;
    if (phase == FINISHED) begin
      if (page_step < 4'(PAGE_CYCLES)) begin
        page   = 2'd1;
        report = {done, none_failed, guard_lost, all_failed, fail_repeats, code, fail_code};
      end else if (page_step < 4'(2 * PAGE_CYCLES)) begin
        page   = 2'd2;
        report = {3'd0, errors_at_code};
      end else if (page_step < 4'(3 * PAGE_CYCLES)) begin
        page   = 2'd3;
        report = {margin_dropped, 3'd0, errors_raw};
      end
    end
  end

  // Drive the deck. d_cosim gives the first node of each list the top bit.
  assign to_deck = {a, d, we, ce, trim, margin, page, report};

endmodule
