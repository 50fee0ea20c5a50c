`timescale 1ns/1ps

module sar10_tb;

  localparam int TIMEOUT_CYCLES = 60;

  real  vin = 0.0;
  real  vdda = 3.3;
  real  vddd = 1.2;
  real  vss = 0.0;
  logic clk = 1'b0;
  logic start = 1'b0;
  logic pd = 1'b1;
  wire  [9:0] d;
  wire  eoc;

  sar10 dut (
    .VIN(vin), .CLK(clk), .START(start), .PD(pd),
    .D9(d[9]), .D8(d[8]), .D7(d[7]), .D6(d[6]), .D5(d[5]), .D4(d[4]), .D3(d[3]), .D2(d[2]), .D1(d[1]), .D0(d[0]),
    .EOC(eoc), .VDDA(vdda), .VDDD(vddd), .VSS(vss)
  );

  real period = 1600.0;
  bit  clock_running = 1'b1;
  int  failures = 0;
  int  busy_cycles = 0;
  int  eoc_rises = 0;

  task automatic fail(string what);
    $display("FAIL %s at %0.1f ns", what, $realtime);
    failures++;
  endtask

  // clock
  initial forever begin
    #(period / 2.0);
    if (clock_running) clk = ~clk;
  end

  // cycles out of idle, and conversions seen
  always @(posedge clk) if (dut.control.state != 5'd0) busy_cycles++;
  always @(posedge eoc) eoc_rises++;

  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  // one conversion from a START pulse; gives the code and the cycles out of idle
  task automatic convert(real input_v, output int code, output int length);
    int waited;
    vin = input_v;
    cycles(2);
    busy_cycles = 0;
    start = 1'b1;
    cycles(3);
    start = 1'b0;
    waited = 0;
    while (eoc !== 1'b1 && waited < TIMEOUT_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    if (eoc !== 1'b1) begin
      fail($sformatf("no EOC within %0d cycles at VIN %0.6f V", TIMEOUT_CYCLES, input_v));
      code = -1;
    end else code = int'(d);
    while (dut.control.state != 5'd0 && waited < TIMEOUT_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    length = busy_cycles;
  endtask

  task automatic expect_code(real input_v, int expected);
    int code;
    int length;
    convert(input_v, code, length);
    if (code != expected) fail($sformatf("VIN %0.6f V, VDDA %0.3f V gave code %0d, not %0d", input_v, vdda, code,
                                         expected));
  endtask

  initial begin
    int code;
    int length;
    int held;
    int rises;
    if ($value$plusargs("period_ns=%f", period)) $display("- period %0.1f ns", period);

    // power-up with PD high, then release
    cycles(4);
    pd = 1'b0;
    cycles(4);

    // conversion length
    convert(1.65, code, length);
    $display("cycles = %0d", length);

    // hand-picked inputs: floor(1024 VIN / VDDA)
    expect_code(0.0, 0);
    expect_code(-0.05, 0);
    expect_code(0.0032, 0);
    expect_code(0.0033, 1);
    expect_code(1.0, 310);
    expect_code(1.6499, 511);
    expect_code(1.65, 512);
    expect_code(2.0, 620);
    expect_code(3.296, 1022);
    expect_code(3.3, 1023);
    expect_code(3.5, 1023);

    // every code at the middle of its step
    for (int k = 0; k < 1024; k++) expect_code((k + 0.5) * vdda / 1024.0, k);

    // ratiometric to VDDA
    vdda = 3.0;
    expect_code(0.75, 256);
    expect_code(1.5, 512);
    vdda = 3.3;
    $display("- codes checked");

    // PD with CLK stopped after a conversion: EOC falls at once, D is held
    expect_code(2.0, 620);
    @(negedge clk);
    clock_running = 1'b0;
    #200;
    pd = 1'b1;
    #1;
    if (eoc !== 1'b0) fail("EOC still high 1 ns after PD rose with CLK stopped");
    if (d !== 10'd620) fail($sformatf("D moved to %0d under PD", d));
    #5000;
    clock_running = 1'b1;
    cycles(4);
    pd = 1'b0;
    cycles(4);

    // PD in the bit 4 trial with CLK stopped: the comparator is off and both nodes held at once
    vin = 1.0;
    cycles(2);
    start = 1'b1;
    cycles(3);
    start = 1'b0;
    wait (dut.control.comp_en === 1'b1);
    cycles(2 + dut.N_AZ + 5);
    clock_running = 1'b0;
    #200;
    pd = 1'b1;
    #1;
    if (dut.control.comp_en !== 1'b0 || dut.control.msb_hold !== 1'b1 || dut.control.lsb_reset !== 1'b1)
      fail("PD in a conversion with CLK stopped left the comparator on or a node switch open");
    if (eoc !== 1'b0) fail("EOC high after PD in a conversion");
    #5000;
    clock_running = 1'b1;
    cycles(4);
    rises = eoc_rises;
    pd = 1'b0;
    cycles(TIMEOUT_CYCLES);
    if (eoc_rises != rises) fail("EOC rose after an aborted conversion without START");
    expect_code(1.0, 310);

    // START held high through the release of PD starts exactly one conversion
    cycles(2);
    pd = 1'b1;
    cycles(4);
    vin = 3.0;
    start = 1'b1;
    cycles(4);
    rises = eoc_rises;
    pd = 1'b0;
    cycles(3 * TIMEOUT_CYCLES);
    held = int'(d);
    if (eoc_rises - rises != 1) fail($sformatf("%0d conversions after PD was released with START high",
                                               eoc_rises - rises));
    if (held != 930) fail($sformatf("code %0d after the release, not 930", held));
    start = 1'b0;

    // VDDD out of range makes the outputs unknown, which a two-state simulator shows as 0
    vddd = 1.0;
    #1;
`ifdef VERILATOR
    $display("- outputs with VDDD out of range not checked, two-state simulator");
`else
    if (eoc !== 1'bx) fail("EOC known with VDDD at 1.0 V");
`endif
    vddd = 1.2;

    $display("conversions %0d", eoc_rises);
    if (failures == 0) $display("BENCH PASS");
    else $display("BENCH FAIL %0d", failures);
    $finish;
  end

endmodule
