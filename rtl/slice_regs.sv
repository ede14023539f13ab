// Register block of the read slice, on the word clock.
// Software writes control, codes and time-outs over a simple word bus. Training
// overwrites the trims, and the delay code and rotation of the present rate, when its
// loops pass. Every code is kept through idle, and software can hold cal and the local
// clock for bring-up. Read data is registered.
module slice_regs (
  input  logic        clock,
  input  logic        reset_n,

  // register bus
  input  logic        write,
  input  logic [4:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,

  // control
  output logic        idle,
  output logic        half,
  output logic        train_request,
  output logic        calibrate_request,
  output logic        cal_set,
  output logic        local_clock_set,
  output logic [7:0]  bias_wait,
  output logic [7:0]  cal_wait,
  output logic [7:0]  dwell_timeout,
  output logic [7:0]  loop_timeout,
  output logic [7:0]  segment,

  // stored codes
  output logic [3:0]  trim_sign,
  output logic [19:0] trim_code,
  output logic [7:0]  delay_code,
  output logic [3:0]  rotation,

  // training results
  input  logic        trim_store,
  input  logic [3:0]  trained_trim_sign,
  input  logic [19:0] trained_trim_code,
  input  logic        delay_store,
  input  logic [7:0]  trained_delay_code,
  input  logic        rotation_store,
  input  logic [3:0]  trained_rotation,
  input  logic [3:0]  path_fail,
  input  logic        offset_timeout,
  input  logic        delay_fail,
  input  logic        delay_timeout,
  input  logic        rotation_fail,
  input  logic        rotation_timeout,
  input  logic        busy,
  input  logic        done,
  input  logic        running,
  input  logic [7:0]  wake_words,
  input  logic        wake_valid,

  // checker
  input  logic        checked,
  input  logic [4:0]  error_bits
);

  localparam logic [4:0] CONTROL       = 5'd0;
  localparam logic [4:0] STATUS        = 5'd1;
  localparam logic [4:0] TRIM0         = 5'd2;
  localparam logic [4:0] DELAY_FULL    = 5'd6;
  localparam logic [4:0] DELAY_HALF    = 5'd7;
  localparam logic [4:0] ROTATION_FULL = 5'd8;
  localparam logic [4:0] ROTATION_HALF = 5'd9;
  localparam logic [4:0] SEGMENT       = 5'd10;
  localparam logic [4:0] ERROR_COUNT   = 5'd11;
  localparam logic [4:0] CHECKED_WORDS = 5'd12;
  localparam logic [4:0] WAKE_WORDS    = 5'd13;
  localparam logic [4:0] BIAS_WAIT     = 5'd14;
  localparam logic [4:0] DWELL_TIMEOUT = 5'd15;
  localparam logic [4:0] LOOP_TIMEOUT  = 5'd16;
  localparam logic [4:0] CAL_WAIT      = 5'd17;

  logic [7:0]  delay_full;
  logic [7:0]  delay_half;
  logic [3:0]  rotation_full;
  logic [3:0]  rotation_half;
  logic [15:0] error_count;
  logic [15:0] checked_words;
  logic [8:0]  flags;
  logic [15:0] status;
  logic        clear_counts;
  logic [16:0] error_sum;

  assign delay_code = half ? delay_half : delay_full;
  assign rotation   = half ? rotation_half : rotation_full;

  assign flags  = {rotation_timeout, rotation_fail, delay_timeout, delay_fail, offset_timeout,
                   path_fail};
  assign status = {3'd0, running, done && !busy && flags == 9'd0, done, busy, flags};

  assign clear_counts = write && address == CONTROL && write_data[4];
  assign error_sum    = {1'b0, error_count} + {12'd0, error_bits};

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      idle              <= 1'b1;
      half              <= 1'b0;
      train_request     <= 1'b0;
      calibrate_request <= 1'b0;
      cal_set           <= 1'b0;
      local_clock_set   <= 1'b0;
      trim_sign         <= '0;
      trim_code         <= '0;
      delay_full        <= '0;
      delay_half        <= '0;
      rotation_full     <= '0;
      rotation_half     <= '0;
      segment           <= 8'hFF;
      bias_wait         <= 8'd4;
      // 80 ns for vref to settle within 1 mV of vddq/2
      cal_wait          <= 8'd64;
      dwell_timeout     <= 8'd64;
      loop_timeout      <= 8'd128;
      error_count       <= '0;
      checked_words     <= '0;
      read_data         <= '0;
    end else begin
      train_request     <= 1'b0;
      calibrate_request <= 1'b0;

      // software writes
      if (write)
        case (address)
          CONTROL: begin
            idle              <= write_data[0];
            half              <= write_data[1];
            train_request     <= write_data[2];
            calibrate_request <= write_data[3];
            cal_set           <= write_data[5];
            local_clock_set   <= write_data[6];
          end
          TRIM0, TRIM0 + 5'd1, TRIM0 + 5'd2, TRIM0 + 5'd3: begin
            trim_code[5*(address - TRIM0) +: 5] <= write_data[4:0];
            trim_sign[address - TRIM0]          <= write_data[5];
          end
          DELAY_FULL:    delay_full    <= write_data[7:0];
          DELAY_HALF:    delay_half    <= write_data[7:0];
          ROTATION_FULL: rotation_full <= write_data[3:0];
          ROTATION_HALF: rotation_half <= write_data[3:0];
          SEGMENT:       segment       <= write_data[7:0];
          BIAS_WAIT:     bias_wait     <= write_data[7:0];
          DWELL_TIMEOUT: dwell_timeout <= write_data[7:0];
          LOOP_TIMEOUT:  loop_timeout  <= write_data[7:0];
          CAL_WAIT:      cal_wait      <= write_data[7:0];
          default: ;
        endcase

      // training results
      if (trim_store) begin
        trim_sign <= trained_trim_sign;
        trim_code <= trained_trim_code;
      end
      if (delay_store) begin
        if (half)
          delay_half <= trained_delay_code;
        else
          delay_full <= trained_delay_code;
      end
      if (rotation_store) begin
        if (half)
          rotation_half <= trained_rotation;
        else
          rotation_full <= trained_rotation;
      end

      // counts in the run state, saturating
      if (clear_counts) begin
        error_count   <= '0;
        checked_words <= '0;
      end else if (running && checked) begin
        error_count <= error_sum[16] ? 16'hFFFF : error_sum[15:0];
        if (checked_words != 16'hFFFF)
          checked_words <= checked_words + 16'd1;
      end

      case (address)
        CONTROL:       read_data <= {9'd0, local_clock_set, cal_set, 3'd0, half, idle};
        STATUS:        read_data <= status;
        TRIM0:         read_data <= {10'd0, trim_sign[0], trim_code[4:0]};
        TRIM0 + 5'd1:  read_data <= {10'd0, trim_sign[1], trim_code[9:5]};
        TRIM0 + 5'd2:  read_data <= {10'd0, trim_sign[2], trim_code[14:10]};
        TRIM0 + 5'd3:  read_data <= {10'd0, trim_sign[3], trim_code[19:15]};
        DELAY_FULL:    read_data <= {8'd0, delay_full};
        DELAY_HALF:    read_data <= {8'd0, delay_half};
        ROTATION_FULL: read_data <= {12'd0, rotation_full};
        ROTATION_HALF: read_data <= {12'd0, rotation_half};
        SEGMENT:       read_data <= {8'd0, segment};
        ERROR_COUNT:   read_data <= error_count;
        CHECKED_WORDS: read_data <= checked_words;
        WAKE_WORDS:    read_data <= {wake_valid, 7'd0, wake_words};
        BIAS_WAIT:     read_data <= {8'd0, bias_wait};
        DWELL_TIMEOUT: read_data <= {8'd0, dwell_timeout};
        LOOP_TIMEOUT:  read_data <= {8'd0, loop_timeout};
        CAL_WAIT:      read_data <= {8'd0, cal_wait};
        default:       read_data <= '0;
      endcase
    end

endmodule
