`timescale 1ps / 1fs
// The offset bench's controller in benches/offset.sp, run by d_cosim under Icarus.
// Each path runs train_seq's calibration search on one decision a step (sign, code bits 4
// to 0 from the top, then the look at the next code up), with one window at code 0 and a
// step of dq between the sign and the first bit, and then a successive approximation of
// its own dq source around vref. d_cosim maps the ports in order, each from its top bit down.
module offset_control #(
  parameter integer SETTLE = 3,       // windows of a path before its first step
  parameter integer WINDOWS = 1,      // windows a step, the decision taken in the last
  parameter integer TOP_WINDOWS = 3,  // windows of the top bit's step, the first after code 0
  parameter integer STAIR_WINDOWS = 2, // windows of the staircase's first step, after the last code change
  parameter integer SAMPLE = 117,     // ps from sclk's rise to reading q
  parameter integer GAIN_STEP = 16,   // dq of the gain window, in staircase units
  parameter integer STAIR_STEPS = 5,
  parameter integer IGNORED = 100     // ps: sclk edges before this come from the operating point
) (
  input  [7:0]  sense,                // sclk3 to sclk0, q3 to q0
  output [11:0] drive3,               // each path's level, code_b and sign_b
  output [11:0] drive2,
  output [11:0] drive1,
  output [11:0] drive0
);
  localparam integer MIDDLE = 32;     // level of dq at vref

  reg [5:0] level [0:3];
  reg [4:0] code [0:3];
  reg       sign [0:3];
  reg       polarity [0:3];
  reg       saturated [0:3];
  reg [6:0] low [0:3];
  reg [6:0] high [0:3];
  integer   seen [0:3];
  integer   left [0:3];
  integer   step [0:3];
  integer   k;

  // A 48-bit output with ones in its middle bits stalled the transient at 0 s under
  // d_cosim, so each path has its own port. Code and sign reach the trim pins through one
  // kit inverter each.
  assign drive3 = {level[3], ~code[3], ~sign[3]};
  assign drive2 = {level[2], ~code[2], ~sign[2]};
  assign drive1 = {level[1], ~code[1], ~sign[1]};
  assign drive0 = {level[0], ~code[0], ~sign[0]};

  initial
    for (k = 0; k < 4; k = k + 1) begin
      level[k] = MIDDLE;
      code[k] = 5'd0;
      sign[k] = 1'b0;
      polarity[k] = 1'b0;
      saturated[k] = 1'b0;
      low[k] = 7'd0;
      high[k] = 7'd64;
      seen[k] = 0;
      left[k] = WINDOWS;
      step[k] = 0;
    end

  task automatic decide(input integer path, input decision);
    reg [4:0] tested;
    reg [4:0] kept;
    begin
      if (seen[path] >= SETTLE)
        left[path] = left[path] - 1;
      if (seen[path] >= SETTLE && left[path] == 0) begin
        if (step[path] == 0) begin
          // sign: the trim pulls against the decision at code 0
          polarity[path] = decision;
          sign[path] = decision;
          level[path] = MIDDLE + GAIN_STEP;
        end else if (step[path] == 1) begin
          // gain window over, the search starts at the top bit
          level[path] = MIDDLE;
          code[path] = 5'b10000;
        end else if (step[path] <= 6) begin
          tested = 5'b10000 >> (step[path] - 2);
          kept = (decision != polarity[path]) ? code[path] & ~tested : code[path];
          if (step[path] < 6)
            code[path] = kept | (tested >> 1);
          else begin
            saturated[path] = kept == 5'd31;
            code[path] = saturated[path] ? 5'd31 : kept + 5'd1;
          end
        end else if (step[path] == 7) begin
          // back down where the next code up overshot
          if (!saturated[path] && decision != polarity[path])
            code[path] = code[path] - 5'd1;
          level[path] = MIDDLE;
        end else if (step[path] < 8 + STAIR_STEPS) begin
          // staircase: the flip lies below a level that decided 1
          if (decision)
            high[path] = {1'b0, level[path]};
          else
            low[path] = {1'b0, level[path]};
          level[path] = (low[path] + high[path]) / 2;
        end
        step[path] = step[path] + 1;
        left[path] = step[path] == 2 ? TOP_WINDOWS : step[path] == 8 ? STAIR_WINDOWS : WINDOWS;
      end
      seen[path] = seen[path] + 1;
    end
  endtask

  always @(posedge sense[4]) if ($time > IGNORED) begin #SAMPLE; decide(0, sense[0]); end
  always @(posedge sense[5]) if ($time > IGNORED) begin #SAMPLE; decide(1, sense[1]); end
  always @(posedge sense[6]) if ($time > IGNORED) begin #SAMPLE; decide(2, sense[2]); end
  always @(posedge sense[7]) if ($time > IGNORED) begin #SAMPLE; decide(3, sense[3]); end
endmodule
