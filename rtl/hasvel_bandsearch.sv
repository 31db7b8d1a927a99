// Band search by successive approximation on the window comparators.
`timescale 1ns/1ps
module hasvel_bandsearch #(
  parameter int PRESET_CYCLES = 25,
  parameter int TRIAL_CYCLES = 100,
  parameter logic [3:0] BAND_RESET = 4'b1000    // band shown before any search or override
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       start,
  input  logic       run,
  input  logic       win_hi,
  input  logic       win_lo,

  output logic [3:0] band,
  output logic       preset,
  output logic       helper,
  output logic [1:0] wsel,
  output logic       done,
  output logic       fail
);

  localparam int COUNT_BITS = $clog2(PRESET_CYCLES > TRIAL_CYCLES ? PRESET_CYCLES : TRIAL_CYCLES);
  localparam logic [2:0] LAST_TRIAL  = 3'd4;
  localparam logic [2:0] MOVED       = 3'd5;   // preset again on the band the fifth trial moved to
  localparam logic [1:0] WSEL_CENTRE = 2'b01;
  localparam logic [1:0] WSEL_ENDS   = 2'b10;

  logic                  active;
  logic                  in_helper;
  logic [2:0]            trial;
  logic [COUNT_BITS-1:0] count;
  logic                  trial_end;
  logic                  last_end;
  logic                  moved;
  logic [3:0]            trial_bit;
  logic [3:0]            decided;

  assign trial_end = active && in_helper && count == COUNT_BITS'(TRIAL_CYCLES - 1);
  assign last_end  = trial_end && trial == LAST_TRIAL;
  assign moved     = last_end && win_lo && band != 4'd15;
  assign done      = (last_end && !moved)
                     || (active && trial == MOVED && count == COUNT_BITS'(PRESET_CYCLES - 1));

  // Trials 0 to 3 set one bit each against the centre, MSB first. The fifth
  // trial checks the chosen band against the low end of the range. A band it
  // moves to is preset again, since that trial's helper leaves the filter far
  // below the new band's operating point and the helper alone closes the gap
  // only at the pace of R times C1.
  assign trial_bit = 4'b1000 >> trial;
  assign decided   = win_hi ? band & ~trial_bit : band;
  // band 0 above the high end, or band 15 below the low end
  assign fail      = last_end && ((band == 4'd15 && win_lo) || (band == 4'd0 && win_hi && !win_lo));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active    <= 1'b0;
      in_helper <= 1'b0;
      trial     <= 3'd0;
      count     <= '0;
      band      <= BAND_RESET;
    end else if (start) begin
      active    <= 1'b1;
      in_helper <= 1'b0;
      trial     <= 3'd0;
      count     <= '0;
      band      <= 4'b1000;
    end else if (active && !run && !done) begin
      active <= 1'b0;
    end else if (active) begin
      if (!in_helper) begin
        if (count == COUNT_BITS'(PRESET_CYCLES - 1)) begin
          if (trial == MOVED) begin
            active <= 1'b0;
          end else begin
            in_helper <= 1'b1;
            count     <= '0;
          end
        end else begin
          count <= count + 1'b1;
        end
      end else if (!trial_end) begin
        count <= count + 1'b1;
      end else begin
        in_helper <= 1'b0;
        count     <= '0;
        trial     <= trial + 1'b1;
        if (trial != LAST_TRIAL)
          band <= decided | (trial_bit >> 1);
        else if (moved)
          band <= band + 1'b1;
        else
          active <= 1'b0;
      end
    end
  end

  // TRIAL CONTROLS
  assign preset = active && !in_helper;
  assign helper = active && in_helper;
  assign wsel   = !active ? 2'b00 : trial >= LAST_TRIAL ? WSEL_ENDS : WSEL_CENTRE;

endmodule
