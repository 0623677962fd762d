// Counter-based binary search of the ring band, with the neighbouring band compared.

`timescale 1ps / 1ps

module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [3:0] ratio,
  input  logic       window_done,
  input  logic [8:0] window_count,
  output logic       busy,
  output logic [5:0] band,      // band under count while busy, then the kept band
  output logic       done,      // one cycle, band and no_band valid
  output logic       no_band
);

  logic [8:0] target;
  logic [2:0] bit_index;
  logic [5:0] kept;             // bits kept so far
  logic       last_step;        // band 0 counted after the binary steps
  logic [8:0] fast_count;       // count of band kept, above target
  logic [8:0] slow_count;       // count of band kept + 1
  logic       fast_seen;
  logic       slow_seen;

  assign target = {1'b0, ratio, 4'd0};

  // STEP DECISION
  // A count above 16 N means the ring is too fast at this band, so the bit
  // stays set and the search moves to slower (higher) bands.
  logic       fast;
  logic [5:0] kept_next;

  assign fast      = window_count > target;
  assign kept_next = fast ? band : kept;

  // CHOICE OF THE NEARER BAND
  // After the binary steps, band kept + 1 is the last band found slow, so its
  // count is known already. Only a search that ends at band 0 with every step
  // slow has to count one more band.
  logic [8:0] fast_final;
  logic [8:0] slow_final;
  logic       fast_final_seen;
  logic       slow_final_seen;
  logic [8:0] fast_distance;
  logic [8:0] slow_distance;
  logic       take_slow;
  logic [8:0] chosen_distance;

  always_comb begin
    fast_final      = fast_count;
    slow_final      = slow_count;
    fast_final_seen = fast_seen;
    slow_final_seen = slow_seen;
    if (last_step || fast) begin
      fast_final      = window_count;
      fast_final_seen = 1'b1;
    end else begin
      slow_final      = window_count;
      slow_final_seen = 1'b1;
    end
  end

  function automatic logic [8:0] distance(input logic [8:0] value, input logic [8:0] goal);
    return value > goal ? value - goal : goal - value;
  endfunction

  assign fast_distance   = distance(fast_final, target);
  assign slow_distance   = distance(slow_final, target);
  assign take_slow       = !fast_final_seen || (slow_final_seen && slow_distance < fast_distance);
  assign chosen_distance = take_slow ? slow_distance : fast_distance;

  // SEARCH SEQUENCE
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      band       <= 6'd32;
      done       <= 1'b0;
      no_band    <= 1'b0;
      bit_index  <= 3'd5;
      kept       <= '0;
      last_step  <= 1'b0;
      fast_count <= '0;
      slow_count <= '0;
      fast_seen  <= 1'b0;
      slow_seen  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        band      <= 6'd32;
        no_band   <= 1'b0;
        bit_index <= 3'd5;
        kept      <= '0;
        last_step <= 1'b0;
        fast_seen <= 1'b0;
        slow_seen <= 1'b0;
      end else if (busy && window_done) begin
        fast_count <= fast_final;
        slow_count <= slow_final;
        fast_seen  <= fast_final_seen;
        slow_seen  <= slow_final_seen;
        kept       <= kept_next;

        if (!last_step && bit_index != 3'd0) begin
          bit_index <= bit_index - 3'd1;
          band      <= kept_next | (6'd1 << (bit_index - 3'd1));
        end else if (!last_step && !fast_final_seen) begin
          last_step <= 1'b1;
          band      <= 6'd0;
        end else begin
          busy <= 1'b0;
          done <= 1'b1;
          band <= take_slow ? kept_next + 6'd1 : kept_next;
          // No band within 8% of 16 N: 25 |count - 16 N| > 32 N.
          no_band <= 14'(chosen_distance) * 14'd25 > 14'(ratio) * 14'd32;
        end
      end
    end
  end

endmodule
