`timescale 1ns / 1ps

// Register block on the reference clock. A write whose value is out of its field's range (ratio
// code 3, a band above 7, a pump code outside 16..63, a phase above 127) changes nothing and sets
// the sticky illegal-write bit. A control write that changes the ratio or sets recalibrate
// restarts calibration in the same cycle. Reads are registered, so data follows the address by
// one cycle.
module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,

  input  logic        lock,
  input  logic        loss,
  input  logic        cal_done,
  input  logic        band_error,
  input  logic        trim_error,
  input  logic        timeout_error,
  input  logic        busy,
  input  logic [2:0]  band_in_use,
  input  logic [5:0]  pump_in_use,
  input  logic [6:0]  phase_code,
  input  logic        walking,
  input  logic [9:0]  c_mid,
  input  logic [9:0]  c_outer,
  input  logic [3:0]  step,

  output logic [1:0]  ratio,
  output logic        band_override,
  output logic        pump_override,
  output logic [2:0]  band_value,
  output logic [5:0]  pump_value,
  output logic        restart,
  output logic        target_we,
  output logic [6:0]  target,
  output logic        clear_loss
);
  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] BAND = 4'd1;
  localparam logic [3:0] PUMP = 4'd2;
  localparam logic [3:0] PHASE = 4'd3;
  localparam logic [3:0] STATUS = 4'd4;
  localparam logic [3:0] COUNT_MID = 4'd5;
  localparam logic [3:0] COUNT_OUTER = 4'd6;
  localparam logic [3:0] COUNT_HIGH = 4'd7;

  logic illegal;
  logic write_control;
  logic write_band;
  logic write_pump;
  logic write_phase;
  logic write_status;
  logic rejected;

  assign write_control = we && addr == CONTROL && wdata[1:0] != 2'b11;
  assign write_band = we && addr == BAND && wdata <= 8'd7;
  assign write_pump = we && addr == PUMP && wdata >= 8'd16 && wdata <= 8'd63;
  assign write_phase = we && addr == PHASE && wdata <= 8'd127;
  assign write_status = we && addr == STATUS;
  assign rejected = we && (addr == CONTROL || addr == BAND || addr == PUMP || addr == PHASE)
                  && !(write_control || write_band || write_pump || write_phase);

  assign restart = write_control && (wdata[1:0] != ratio || wdata[2]);
  assign target_we = write_phase;
  assign target = wdata[6:0];
  assign clear_loss = write_status && wdata[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ratio <= 2'b01;
      band_override <= 1'b0;
      pump_override <= 1'b0;
      band_value <= 3'd4;
      pump_value <= 6'd32;
      illegal <= 1'b0;
    end else begin
      if (write_control) begin
        ratio <= wdata[1:0];
        band_override <= wdata[3];
        pump_override <= wdata[4];
      end
      if (write_band)
        band_value <= wdata[2:0];
      if (write_pump)
        pump_value <= wdata[5:0];
      if (rejected)
        illegal <= 1'b1;
      else if (write_status && wdata[6])
        illegal <= 1'b0;
    end

  // Readback
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= 8'd0;
    else
      case (addr)
        CONTROL: rdata <= {3'b000, pump_override, band_override, 1'b0, ratio};
        BAND: rdata <= {5'd0, band_in_use};
        PUMP: rdata <= {2'b00, pump_in_use};
        PHASE: rdata <= {walking, phase_code};
        STATUS: rdata <= {busy, illegal, timeout_error, trim_error, band_error, cal_done, loss, lock};
        COUNT_MID: rdata <= c_mid[7:0];
        COUNT_OUTER: rdata <= c_outer[7:0];
        COUNT_HIGH: rdata <= {c_outer[9:8], c_mid[9:8], step};
        default: rdata <= 8'd0;
      endcase
endmodule
