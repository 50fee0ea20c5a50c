// written by gigcap/views/verilog.py (make views) from design/sar10.sizing.json, do not edit
// Behavioural model of the converter in SystemVerilog, with VIN and the supplies as real ports. It is
// compiled with rtl/sarlogic.sv and the kit's model of sg13g2_lgcp_1, by iverilog -g2012 or by the
// version 5 verilator. A comment line must not begin with the latter's name, which it reads as a pragma.
`timescale 1ns/1ps

module sar10 #(
  parameter int  N_AZ = 4,
  parameter real CLOCK_HZ = 625000.0
) (
  input  real  VIN,
  input  logic CLK,
  input  logic START,
  input  logic PD,
  output logic D9,
  output logic D8,
  output logic D7,
  output logic D6,
  output logic D5,
  output logic D4,
  output logic D3,
  output logic D2,
  output logic D1,
  output logic D0,
  output logic EOC,
  input  real  VDDA,
  input  real  VDDD,
  input  real  VSS
);

  localparam real VDDD_MIN = 1.08;
  localparam real VDDD_MAX = 1.32;
  localparam real CODES = 1024.0;

  logic [9:0] d;
  logic       eoc;
  logic       comp;
  logic       comp_en;
  logic       az;
  logic       msb_hold;
  logic       lsb_reset;
  logic       track;
  logic [9:0] plate;
  logic       powered;
  real        held = 0.0;
  realtime    last_rise = 0.0;
  bit         warned = 1'b0;

  sarlogic #(.N_AZ(N_AZ)) control (
    .clk(CLK), .start(START), .pd(PD), .comp(comp), .d(d), .eoc(eoc), .comp_en(comp_en), .az(az),
    .msb_hold(msb_hold), .lsb_reset(lsb_reset), .track(track), .plate(plate)
  );

  // sample and ideal comparator
  // The plates leave VIN when track falls, so the input is held from that edge. The trial bit is kept while
  // the held input reaches the plates' level, which makes the code floor(1024 (VIN - VSS) / (VDDA - VSS)).
  always @(negedge track) held = VIN - VSS;

  assign comp = comp_en && held * CODES >= $itor(plate) * (VDDA - VSS);

  // outputs
  assign powered = VDDD >= VDDD_MIN && VDDD <= VDDD_MAX && VDDA > VSS;
  assign {D9, D8, D7, D6, D5, D4, D3, D2, D1, D0} = powered ? d : 'x;
  assign EOC = powered ? eoc : 1'bx;

  // clock faster than the sizing
  always @(posedge CLK) begin
    if (!PD && last_rise > 0.0 && !warned && $realtime - last_rise < 0.999e9 / CLOCK_HZ) begin
      $display("sar10: CLK period %0.1f ns is shorter than the %0.1f ns of the sizing",
               $realtime - last_rise, 1.0e9 / CLOCK_HZ);
      warned = 1'b1;
    end
    last_rise = $realtime;
  end

endmodule
