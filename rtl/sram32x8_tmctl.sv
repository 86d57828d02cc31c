// Test-mode controller for sram32x8

module sram32x8_tmctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tm,
    input  logic       tm_start,
    input  logic [4:0] a_in,
    input  logic [7:0] d_in,
    input  logic       we_in,
    input  logic       ce_in,
    input  logic [2:0] trim_in,
    input  logic [7:0] q,
    output logic [4:0] a,
    output logic [7:0] d,
    output logic       we,
    output logic       ce,
    output logic [2:0] trim,
    output logic       margin,
    output logic [2:0] code,
    output logic [2:0] fail_code,
    output logic       done,
    output logic       none_failed,
    output logic       guard_lost,
    output logic       all_failed
);

  typedef enum logic [1:0] {IDLE, WRITE, READ} state_t;

  state_t     state;
  logic       start_seen;
  logic [2:0] word;
  logic [2:0] read_code;
  logic       pending;
  logic       pending_ones;
  logic       pending_last;
  logic [2:0] pending_code;
  logic       tm_sync;
  logic       start_sync;
  logic [7:0] q_sample;
  logic       check;
  logic       check_ones;
  logic       check_last;
  logic [2:0] check_code;

  logic [4:0] test_a;
  logic [7:0] test_d;
  logic       test_we;
  logic       test_ce;
  logic [2:0] test_trim;
  logic       test_margin;

  // Stripe on words 24 to 31, 0xFF where a[0] equals a[2] and 0x00 elsewhere
  wire stripe_ones = word[0] ~^ word[2];

  wire start_edge = start_sync & ~start_seen;

  // Judge q one edge after it is sampled, so the compare has a whole period
  wire read_fails  = check && (q_sample != {8{check_ones}});
  wire last_read   = check && check_last;
  wire last_issued = pending && pending_last;

  // Add the guard step, or stop at code 7
  wire [2:0] guard_code = check_code >= 3'd6 ? 3'd7 : check_code + 3'd2;

  // Run every register on the falling edge, half a cycle from the macro's capture
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      start_seen   <= 1'b0;
      word         <= 3'd0;
      read_code    <= 3'd7;
      pending      <= 1'b0;
      pending_ones <= 1'b0;
      pending_last <= 1'b0;
      pending_code <= 3'd0;
      tm_sync      <= 1'b0;
      start_sync   <= 1'b0;
      q_sample     <= 8'd0;
      check        <= 1'b0;
      check_ones   <= 1'b0;
      check_last   <= 1'b0;
      check_code   <= 3'd0;
      test_a       <= 5'd0;
      test_d       <= 8'd0;
      test_we      <= 1'b0;
      test_ce      <= 1'b0;
      // Reset the trim pins to code 0, not the default code. sky130hd has no
      // falling-edge flop with set, and a set flop behind a clock inverter is
      // too slow for the pins' output delay at the slow corner.
      test_trim    <= 3'd0;
      test_margin  <= 1'b0;
      code         <= 3'd0;
      fail_code    <= 3'd0;
      done         <= 1'b0;
      none_failed  <= 1'b0;
      guard_lost   <= 1'b0;
      all_failed   <= 1'b0;
    end else begin
      // Sample the inputs and the read in flight
      tm_sync    <= tm;
      start_sync <= tm_start;
      start_seen <= start_sync;
      q_sample   <= q;
      check      <= pending;
      check_ones <= pending_ones;
      check_last <= pending_last;
      check_code <= pending_code;

      if (!tm_sync) begin
        // Drop a search in progress when the test mode is left
        state       <= IDLE;
        pending     <= 1'b0;
        check       <= 1'b0;
        test_we     <= 1'b0;
        test_ce     <= 1'b0;
        test_margin <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            if (start_edge) begin
              state       <= WRITE;
              word        <= 3'd0;
              done        <= 1'b0;
              none_failed <= 1'b0;
              guard_lost  <= 1'b0;
              all_failed  <= 1'b0;
            end
          end

          WRITE: begin
            // Write one stripe word a cycle
            test_a  <= {2'b11, word};
            test_d  <= {8{stripe_ones}};
            test_we <= 1'b1;
            test_ce <= 1'b1;
            word    <= word + 3'd1;
            if (word == 3'd7) begin
              state     <= READ;
              read_code <= 3'd7;
            end
          end

          READ: begin
            // Check the read issued two cycles ago, then issue the next.
            // The read issued one cycle ago is dropped when the check stops the search.
            pending <= 1'b0;
            if (read_fails || last_read) begin
              state       <= IDLE;
              check       <= 1'b0;
              test_ce     <= 1'b0;
              test_margin <= 1'b0;
              done        <= 1'b1;
              if (read_fails) begin
                fail_code  <= check_code;
                all_failed <= check_code == 3'd7;
                guard_lost <= check_code == 3'd6;
                code       <= guard_code;
                test_trim  <= guard_code;
              end else begin
                fail_code   <= 3'd0;
                none_failed <= 1'b1;
                code        <= 3'd0;
                test_trim   <= 3'd0;
              end
            end else if (last_issued) begin
              // Wait for the check of the last read
              test_ce <= 1'b0;
            end else begin
              // Stress each amplifier against the bit it should return
              test_a       <= {2'b11, word};
              test_d       <= {8{stripe_ones}};
              test_we      <= 1'b0;
              test_ce      <= 1'b1;
              test_trim    <= read_code;
              test_margin  <= 1'b1;
              pending      <= 1'b1;
              pending_ones <= stripe_ones;
              pending_last <= word == 3'd7 && read_code == 3'd0;
              pending_code <= read_code;
              word         <= word + 3'd1;
              if (word == 3'd7)
                read_code <= read_code - 3'd1;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // Pass the microcontroller through unless the test mode owns the pins
  always_comb begin
    if (tm) begin
      a      = test_a;
      d      = test_d;
      we     = test_we;
      ce     = test_ce;
      trim   = test_trim;
      margin = test_margin;
    end else begin
      a      = a_in;
      d      = d_in;
      we     = we_in;
      ce     = ce_in;
      trim   = trim_in;
      margin = 1'b0;
    end
  end

endmodule
