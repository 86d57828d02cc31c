// Test-mode controller bench

`timescale 1ns / 1ps

// Search with the model's word line placed so that one code fails
module tmctl_search_case #(
    parameter string      NAME        = "search",
    parameter real        T50_NS      = 0.60,
    parameter int         FAILS_AT    = -1,
    parameter logic [7:0] FAIL_WORDS  = 8'hFF,
    parameter logic [2:0] CODE        = 3'd0,
    parameter logic       NONE_FAILED = 1'b0,
    parameter logic       GUARD_LOST  = 1'b0,
    parameter logic       ALL_FAILED  = 1'b0,
    parameter int         SEARCHES    = 1,
    parameter int         DROP_CYCLE  = -1
) (
    input  logic clk,
    input  logic rst_n,
    output int   checks,
    output int   failures,
    output logic finished
);

  localparam real OFFSET_MV   = 60.0;
  localparam int  START_CYCLE = 6;
  localparam int  DROP_CYCLES = 3;
  localparam int  CYCLE_LIMIT = 120 * SEARCHES + (DROP_CYCLE < 0 ? 0 : DROP_CYCLE + 10);

  // With FAIL_WORDS other than all eight, the model fails from the code below FAILS_AT,
  // and the bench inverts q on the reads of those words at FAILS_AT.
  localparam int MODEL_FAILS_AT = FAIL_WORDS == 8'hFF ? FAILS_AT : FAILS_AT - 1;

  // Count the reads down to the failing read, plus the one in flight behind it
  localparam int FIRST_FAIL_WORD = FAIL_WORDS[0] ? 0 : FAIL_WORDS[1] ? 1 : FAIL_WORDS[2] ? 2 :
                                   FAIL_WORDS[3] ? 3 : FAIL_WORDS[4] ? 4 : FAIL_WORDS[5] ? 5 :
                                   FAIL_WORDS[6] ? 6 : 7;
  localparam int LOWEST_CODE = FAILS_AT < 0 ? 0 : FAILS_AT;
  localparam int LEAST_READS = FAILS_AT < 0 ? 64 : 8 * (7 - FAILS_AT) + FIRST_FAIL_WORD + 1;
  localparam int MOST_READS  = FAILS_AT < 0 ? 64 : LEAST_READS + 1;

  logic       tm;
  logic       tm_start;
  logic [4:0] a_in;
  logic [7:0] d_in;
  logic       we_in, ce_in;
  logic [4:0] a;
  logic [7:0] d;
  logic       we, ce, margin;
  logic [2:0] trim, code, fail_code;
  logic       done, none_failed, guard_lost, all_failed;
  logic [7:0] q;
  logic [7:0] model_q;
  logic       invert_q;

  sram32x8_tmctl controller (
      .clk, .rst_n, .tm, .tm_start, .a_in, .d_in, .we_in, .ce_in, .trim_in(3'd4),
      .q, .a, .d, .we, .ce, .trim, .margin, .code, .fail_code, .done, .none_failed,
      .guard_lost, .all_failed);

  sram32x8_model #(
      .T50_NS(T50_NS), .OFFSET_ONE_MV(OFFSET_MV), .OFFSET_ZERO_MV(-OFFSET_MV)
  ) model (
      .clk, .ce, .we, .a, .d, .trim, .margin, .q(model_q));

  // Fail the chosen words. The controller samples q only at the falling edge, so the
  // inverted old word between the rising edge and the model's new q is never seen.
  assign q = model_q ^ {8{invert_q}};

  int         cycle;
  int         search;
  bit         search_open;
  int         restart_cycle;
  int         writes;
  int         reads;
  int         reads_after_fail;
  bit         failing_read_seen;
  int         lowest_read;
  logic [2:0] next_word;
  logic [2:0] next_code;
  logic       read_issued;
  logic [2:0] read_code;
  real        dv_at_code [0:7];
  int         cycles_done;

  function automatic logic [7:0] stripe(input logic [2:0] word);
    return {8{word[0] ~^ word[2]}};
  endfunction

  task automatic check(input logic ok, input string message);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %s: %s", NAME, message);
    end
  endtask

  // Clear the bookkeeping of one search
  task automatic begin_search();
    search_open       = 1'b1;
    writes            = 0;
    reads             = 0;
    reads_after_fail  = 0;
    failing_read_seen = 1'b0;
    lowest_read       = 8;
    next_word         = 3'd0;
    next_code         = 3'd7;
    cycles_done       = 0;
    for (int k = 0; k < 8; k++) dv_at_code[k] = 0.0;
  endtask

  initial begin
    checks        = 0;
    failures      = 0;
    finished      = 1'b0;
    tm            = 1'b1;
    tm_start      = 1'b0;
    a_in          = 5'd0;
    d_in          = 8'd0;
    we_in         = 1'b0;
    ce_in         = 1'b0;
    invert_q      = 1'b0;
    cycle         = 0;
    search        = 1;
    restart_cycle = DROP_CYCLE < 0 ? -1 : DROP_CYCLE + DROP_CYCLES + 2;
    read_issued   = 1'b0;
    read_code     = 3'd0;
    begin_search();
  end

  // Pulse start on the falling edge, as the controller does
  always @(negedge clk) begin
    cycle    <= cycle + 1;
    tm_start <= cycle == START_CYCLE - 1 || cycle == restart_cycle - 1;
    if (cycle == restart_cycle - 1)
      begin_search();

    // Leave the test mode for a write and a read of the microcontroller's own
    if (DROP_CYCLE >= 0) begin
      if (cycle == DROP_CYCLE - 1)
        check(reads > 0 && done === 1'b0, $sformatf("tm fell after %0d reads with done %b, expected mid-search", reads, done));
      tm    <= !(cycle >= DROP_CYCLE - 1 && cycle < DROP_CYCLE + DROP_CYCLES - 1);
      a_in  <= 5'd0;
      d_in  <= 8'h5a;
      we_in <= cycle == DROP_CYCLE - 1;
      ce_in <= cycle == DROP_CYCLE - 1 || cycle == DROP_CYCLE;
    end
  end

  // Check every access of the search at the edge that the model takes it
  always @(posedge clk) begin
    read_issued <= 1'b0;
    if (!finished && tm === 1'b1 && ce === 1'b1 && we === 1'b1) begin
      check(reads == 0, $sformatf("write to word %0d after the search reads began", a));
      check(a == {2'b11, 3'(writes)}, $sformatf("write %0d to word %0d, expected word %0d", writes, a, 24 + writes));
      check(d == stripe(a[2:0]), $sformatf("write of 0x%02h to word %0d, expected 0x%02h", d, a, stripe(a[2:0])));
      writes <= writes + 1;
    end else if (!finished && tm === 1'b1 && ce === 1'b1 && we === 1'b0) begin
      if (reads == 0) begin
        check(writes == 8, $sformatf("%0d stripe writes before the first read, expected 8", writes));
        for (int word = 0; word < 8; word++)
          check(model.memory[24 + word] === stripe(3'(word)),
                $sformatf("word %0d holds 0x%02h, expected 0x%02h", 24 + word, model.memory[24 + word], stripe(3'(word))));
      end
      check(margin === 1'b1, $sformatf("read %0d with margin low", reads));
      check(done === 1'b0, $sformatf("done high during read %0d", reads));
      check(a == {2'b11, next_word} && trim == next_code,
            $sformatf("read %0d of word %0d at code %0d, expected word %0d at code %0d",
                      reads, a, trim, 24 + next_word, next_code));
      check(d == stripe(a[2:0]), $sformatf("read of word %0d with 0x%02h on d, expected 0x%02h", a, d, stripe(a[2:0])));
      check(reads < MOST_READS, $sformatf("read %0d, expected at most %0d", reads, MOST_READS));

      // Allow exactly one read behind the failing read, which is in flight when the failure is seen
      if (failing_read_seen) begin
        check(reads_after_fail == 0, $sformatf("read of word %0d at code %0d is read %0d after the failing read, expected at most 1",
                                               a, trim, reads_after_fail + 1));
        reads_after_fail <= reads_after_fail + 1;
      end else begin
        check(FAILS_AT < 0 || trim >= FAILS_AT, $sformatf("read at code %0d, below the failing code", trim));
        if (trim < lowest_read)
          lowest_read <= trim;
        if (FAILS_AT >= 0 && trim == FAILS_AT && FAIL_WORDS[a[2:0]])
          failing_read_seen <= 1'b1;
      end

      invert_q    <= FAIL_WORDS != 8'hFF && trim == FAILS_AT && FAIL_WORDS[a[2:0]];
      read_issued <= 1'b1;
      read_code   <= trim;
      reads       <= reads + 1;
      next_word   <= next_word + 3'd1;
      if (next_word == 3'd7)
        next_code <= next_code - 3'd1;
    end
  end

  // Confirm that the model puts each code on the intended side of the offset
  always @(negedge clk) begin
    if (read_issued) begin
      dv_at_code[read_code] = model.dv_usable_mv;
      if (int'(read_code) > MODEL_FAILS_AT)
        check(model.dv_usable_mv > OFFSET_MV,
              $sformatf("code %0d leaves %.1f mV, not above the %.0f mV offset", read_code, model.dv_usable_mv, OFFSET_MV));
      else
        check(model.dv_usable_mv < OFFSET_MV,
              $sformatf("code %0d leaves %.1f mV, not below the %.0f mV offset", read_code, model.dv_usable_mv, OFFSET_MV));
    end
  end

  // Check the report once done rises after the stripe writes, and again two cycles later
  always @(posedge clk) begin
    if (!finished && search_open && ((writes == 8 && done === 1'b1) || cycles_done > 0)) begin
      cycles_done++;
      if (cycles_done == 1 || cycles_done == 3) begin
        check(code === CODE, $sformatf("search %0d: code %0d, expected %0d", search, code, CODE));
        check(FAILS_AT < 0 || fail_code === 3'(FAILS_AT), $sformatf("search %0d: fail_code %0d, expected %0d", search, fail_code, FAILS_AT));
        check(none_failed === NONE_FAILED, $sformatf("search %0d: none_failed %b, expected %b", search, none_failed, NONE_FAILED));
        check(guard_lost === GUARD_LOST, $sformatf("search %0d: guard_lost %b, expected %b", search, guard_lost, GUARD_LOST));
        check(all_failed === ALL_FAILED, $sformatf("search %0d: all_failed %b, expected %b", search, all_failed, ALL_FAILED));
        check(done === 1'b1, $sformatf("search %0d: done fell after the report", search));
        check(trim === CODE, $sformatf("search %0d: trim pins at %0d after the search, expected the reported code %0d", search, trim, CODE));
        check(ce === 1'b0 && margin === 1'b0, $sformatf("search %0d: ce %b and margin %b after the search, expected both low", search, ce, margin));
      end
      if (cycles_done == 3) begin
        check(lowest_read == LOWEST_CODE, $sformatf("search %0d stopped at code %0d, expected %0d", search, lowest_read, LOWEST_CODE));
        check(reads >= LEAST_READS, $sformatf("search %0d: %0d reads, expected at least %0d", search, reads, LEAST_READS));
        $write("case %s: search %0d, t50 %.2f ns, code %0d, fail_code %0d, none_failed %b, guard_lost %b, all_failed %b, reads %0d, dv_usable_mv from code 7 down:",
               NAME, search, T50_NS, code, fail_code, none_failed, guard_lost, all_failed, reads);
        for (int k = 7; k >= lowest_read && k >= 0; k--)
          $write(" %.1f", dv_at_code[k]);
        $write("\n");
        search_open = 1'b0;
        if (search < SEARCHES) begin
          // Start again two cycles after the report
          search        <= search + 1;
          restart_cycle <= cycle + 2;
        end else begin
          finished <= 1'b1;
        end
      end
    end else if (!finished && cycle >= CYCLE_LIMIT) begin
      check(1'b0, $sformatf("no done within %0d cycles", CYCLE_LIMIT));
      finished <= 1'b1;
    end
  end

endmodule

// Pass the microcontroller's pins through with the test mode off
module tmctl_normal_case #(
    parameter string NAME = "normal"
) (
    input  logic clk,
    input  logic rst_n,
    output int   checks,
    output int   failures,
    output logic finished
);

  localparam int  START_CYCLE  = 6;
  localparam int  FIRST_ACCESS = 8;
  localparam real OFFSET_MV    = 60.0;

  // Trim 2 leaves less than the offset, so its reads pass only with margin low
  localparam logic [2:0] LOW_TRIM = 3'd2;

  logic       tm;
  logic       tm_start;
  logic [4:0] a_in;
  logic [7:0] d_in;
  logic       we_in, ce_in;
  logic [2:0] trim_in;
  logic [4:0] a;
  logic [7:0] d;
  logic       we, ce, margin;
  logic [2:0] trim, code, fail_code;
  logic       done, none_failed, guard_lost, all_failed;
  logic [7:0] q;

  sram32x8_tmctl controller (
      .clk, .rst_n, .tm, .tm_start, .a_in, .d_in, .we_in, .ce_in, .trim_in,
      .q, .a, .d, .we, .ce, .trim, .margin, .code, .fail_code, .done,
      .none_failed, .guard_lost, .all_failed);

  sram32x8_model #(
      .OFFSET_ONE_MV(OFFSET_MV), .OFFSET_ZERO_MV(-OFFSET_MV)
  ) model (
      .clk, .ce, .we, .a, .d, .trim, .margin, .q);

  int         cycle;
  int         step;
  int         reads;
  logic       pending;
  logic [4:0] pending_word;
  logic [2:0] pending_trim;

  function automatic logic [7:0] pattern(input logic [4:0] word);
    return 8'(word * 37 + 11);
  endfunction

  task automatic check(input logic ok, input string message);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %s: %s", NAME, message);
    end
  endtask

  initial begin
    checks   = 0;
    failures = 0;
    finished = 1'b0;
    tm       = 1'b0;
    tm_start = 1'b0;
    a_in     = 5'd0;
    d_in     = 8'd0;
    we_in    = 1'b0;
    ce_in    = 1'b0;
    trim_in  = 3'd4;
    cycle    = 0;
    step     = 0;
    reads    = 0;
    pending  = 1'b0;
  end

  // Write all 32 words, read them at trim 4, then read 8 at the low trim
  always @(negedge clk) begin
    cycle    <= cycle + 1;
    tm_start <= cycle == START_CYCLE - 1;

    if (pending) begin
      check(q === pattern(pending_word),
            $sformatf("read of word %0d at trim %0d gave 0x%02h, expected 0x%02h", pending_word, pending_trim, q, pattern(pending_word)));
      if (pending_trim == LOW_TRIM)
        check(model.dv_usable_mv > 0.0 && model.dv_usable_mv < OFFSET_MV,
              $sformatf("trim %0d leaves %.1f mV, not between 0 and the offset", LOW_TRIM, model.dv_usable_mv));
      reads <= reads + 1;
    end
    pending <= 1'b0;

    if (cycle >= FIRST_ACCESS && !finished) begin
      if (step < 32) begin
        a_in    <= 5'(step);
        d_in    <= pattern(5'(step));
        we_in   <= 1'b1;
        ce_in   <= 1'b1;
        trim_in <= 3'd4;
      end else if (step < 72) begin
        a_in         <= 5'(step * 13);
        d_in         <= pattern(5'(step * 13));
        we_in        <= 1'b0;
        ce_in        <= 1'b1;
        trim_in      <= step < 64 ? 3'd4 : LOW_TRIM;
        pending      <= 1'b1;
        pending_word <= 5'(step * 13);
        pending_trim <= step < 64 ? 3'd4 : LOW_TRIM;
      end else begin
        ce_in <= 1'b0;
        we_in <= 1'b0;
      end
      step <= step + 1;
    end

    if (step == 74) begin
      check(reads == 40, $sformatf("%0d reads checked, expected 40", reads));
      $display("case %s: %0d words written, %0d reads checked, %0d at trim %0d with margin low",
               NAME, 32, reads, 8, LOW_TRIM);
      finished <= 1'b1;
    end
  end

  // Check the pins at every edge that the model takes them
  always @(posedge clk) begin
    if (rst_n && !finished) begin
      check(a === a_in && d === d_in && we === we_in && ce === ce_in && trim === trim_in,
            $sformatf("pins a %0d d 0x%02h we %b ce %b trim %0d, expected a %0d d 0x%02h we %b ce %b trim %0d",
                      a, d, we, ce, trim, a_in, d_in, we_in, ce_in, trim_in));
      check(margin === 1'b0, "margin high in normal mode");
      check(done === 1'b0, "done high in normal mode after a start pulse");
    end
  end

endmodule

module logic_tb;

  localparam real PERIOD_NS  = 7.0;
  localparam int  RESET_END  = 4;
  localparam int  CASES      = 12;
  localparam int  TIME_LIMIT = 300;

  logic clk;
  logic rst_n;
  int   checks   [0:CASES-1];
  int   failures [0:CASES-1];
  logic finished [0:CASES-1];

  // Drive clock and reset as in the transistor testmode bench
  initial begin
    clk   = 1'b0;
    rst_n = 1'b0;
    forever #(PERIOD_NS / 2.0) clk = ~clk;
  end

  initial begin
    repeat (RESET_END) @(negedge clk);
    rst_n = 1'b1;
  end

  // Run the searches where code 7, 6, 5, 3 or 0 fails, and where none fails
  tmctl_search_case #(.NAME("code7_fails"), .T50_NS(0.91), .FAILS_AT(7), .CODE(3'd7), .ALL_FAILED(1'b1))
      code7_fails (.clk, .rst_n, .checks(checks[0]), .failures(failures[0]), .finished(finished[0]));
  tmctl_search_case #(.NAME("code6_fails"), .T50_NS(0.85), .FAILS_AT(6), .CODE(3'd7), .GUARD_LOST(1'b1))
      code6_fails (.clk, .rst_n, .checks(checks[1]), .failures(failures[1]), .finished(finished[1]));
  tmctl_search_case #(.NAME("code5_fails"), .T50_NS(0.79), .FAILS_AT(5), .CODE(3'd7))
      code5_fails (.clk, .rst_n, .checks(checks[2]), .failures(failures[2]), .finished(finished[2]));
  tmctl_search_case #(.NAME("code3_fails"), .T50_NS(0.67), .FAILS_AT(3), .CODE(3'd5))
      code3_fails (.clk, .rst_n, .checks(checks[3]), .failures(failures[3]), .finished(finished[3]));
  tmctl_search_case #(.NAME("code0_fails"), .T50_NS(0.49), .FAILS_AT(0), .CODE(3'd2))
      code0_fails (.clk, .rst_n, .checks(checks[4]), .failures(failures[4]), .finished(finished[4]));
  tmctl_search_case #(.NAME("none_fails"), .T50_NS(0.43), .FAILS_AT(-1), .CODE(3'd0), .NONE_FAILED(1'b1))
      none_fails (.clk, .rst_n, .checks(checks[5]), .failures(failures[5]), .finished(finished[5]));

  // Fail one word only, so that the failing read is not the first of its code
  tmctl_search_case #(.NAME("code7_word7_fails"), .T50_NS(0.85), .FAILS_AT(7), .FAIL_WORDS(8'h80), .CODE(3'd7),
                      .ALL_FAILED(1'b1))
      code7_word7_fails (.clk, .rst_n, .checks(checks[6]), .failures(failures[6]), .finished(finished[6]));
  tmctl_search_case #(.NAME("code4_word7_fails"), .T50_NS(0.67), .FAILS_AT(4), .FAIL_WORDS(8'h80), .CODE(3'd6))
      code4_word7_fails (.clk, .rst_n, .checks(checks[7]), .failures(failures[7]), .finished(finished[7]));
  tmctl_search_case #(.NAME("code0_word6_fails"), .T50_NS(0.43), .FAILS_AT(0), .FAIL_WORDS(8'h40), .CODE(3'd2))
      code0_word6_fails (.clk, .rst_n, .checks(checks[8]), .failures(failures[8]), .finished(finished[8]));

  // Start again after a search that stopped on a failure, and after tm fell mid-search
  tmctl_search_case #(.NAME("restart_after_fail"), .T50_NS(0.67), .FAILS_AT(3), .CODE(3'd5), .SEARCHES(2))
      restart_after_fail (.clk, .rst_n, .checks(checks[9]), .failures(failures[9]), .finished(finished[9]));
  tmctl_search_case #(.NAME("restart_after_drop"), .T50_NS(0.67), .FAILS_AT(3), .CODE(3'd5), .DROP_CYCLE(30))
      restart_after_drop (.clk, .rst_n, .checks(checks[10]), .failures(failures[10]), .finished(finished[10]));

  // Run the normal mode
  tmctl_normal_case #(.NAME("normal"))
      normal (.clk, .rst_n, .checks(checks[11]), .failures(failures[11]), .finished(finished[11]));

  function automatic string case_name(input int index);
    case (index)
      0: return "code7_fails";
      1: return "code6_fails";
      2: return "code5_fails";
      3: return "code3_fails";
      4: return "code0_fails";
      5: return "none_fails";
      6: return "code7_word7_fails";
      7: return "code4_word7_fails";
      8: return "code0_word6_fails";
      9: return "restart_after_fail";
      10: return "restart_after_drop";
      default: return "normal";
    endcase
  endfunction

  // Report once every case has finished, or at the time limit
  initial begin : report
    int case_failures;
    int total_checks;
    int total_failures;
    int open_cases;

    for (int cycle = 0; cycle < TIME_LIMIT; cycle++) begin
      @(posedge clk);
      open_cases = 0;
      for (int k = 0; k < CASES; k++)
        if (finished[k] !== 1'b1)
          open_cases++;
      if (open_cases == 0)
        break;
    end

    total_checks   = 0;
    total_failures = 0;
    for (int k = 0; k < CASES; k++) begin
      case_failures = failures[k];
      if (finished[k] !== 1'b1) begin
        $display("FAIL %s: not finished within %0d cycles", case_name(k), TIME_LIMIT);
        case_failures++;
      end
      $display("result %s: checks %0d, failures %0d", case_name(k), checks[k], case_failures);
      total_checks   += checks[k];
      total_failures += case_failures;
    end
    $display("logic_tb: cases %0d, checks %0d, failures %0d", CASES, total_checks, total_failures);
    $finish;
  end

endmodule
