module sarlogic #(
  parameter int N_AZ = 4
) (
  input  logic       clk,
  input  logic       start,
  input  logic       pd,
  input  logic       comp,
  output logic [9:0] d,
  output logic       eoc,
  output logic       comp_en,
  output logic       az,
  output logic       msb_hold,
  output logic       lsb_reset,
  output logic       track,
  output logic [9:0] plate
);

  // The state is {active, count}. Active is set from the reset cycle to bit 0, and the reset cycle starts
  // at count 4 - N_AZ so that bit 0 is always count 15.
  localparam logic [3:0] FIRST = 4'(4 - N_AZ);
  localparam logic [4:0] IDLE = 5'b0_0000;
  localparam logic [4:0] END = 5'b0_0001;
  localparam logic [4:0] RESET = {1'b1, FIRST};
  localparam logic [4:0] TRACK = RESET + 5'd1;
  localparam logic [4:0] LAST_AZ = 5'b1_0101;
  localparam logic [4:0] BIT0 = 5'b1_1111;

  logic [1:0] pd_release;
  logic       running;
  logic [1:0] start_sync;
  logic       start_seen;
  logic       start_go;
  logic       gclk;
  logic [4:0] state;
  logic [4:0] state_next;
  logic       lsb_free;
  logic       msb_free;
  logic [9:1] keep;
  logic       armed;
  logic       d0;
  logic [9:0] raised;

  // power-down release
  always_ff @(posedge clk or posedge pd)
    if (pd) pd_release <= 2'b00;
    else pd_release <= {pd_release[0], 1'b1};

  assign running = pd_release[1];

  // start synchroniser and edge
  always_ff @(posedge clk)
    start_sync <= {start_sync[0], start};

  always_ff @(posedge clk or negedge running)
    if (!running) start_seen <= 1'b0;
    else start_seen <= start_sync[1];

  assign start_go = running & start_sync[1] & ~start_seen;

  // clock gate
  sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(state != IDLE || start_go));

  // sequencer
  always_comb
    if (!state[4]) state_next = (state == IDLE && start_go) ? RESET : IDLE;
    else if (state[3:0] == 4'd15 || state[3:0] < FIRST) state_next = END;
    else state_next = state + 5'd1;

  always_ff @(posedge gclk or negedge running)
    if (!running) begin
      state <= IDLE;
      eoc <= 1'b0;
    end else begin
      state <= state_next;
      eoc <= state == BIT0 || (eoc && (state == END || (state == IDLE && !start_go)));
    end

  assign comp_en = state[4];

  // node switches and auto-zero
  always_ff @(negedge gclk or negedge running)
    if (!running) begin
      lsb_free <= 1'b0;
      msb_free <= 1'b0;
      az <= 1'b0;
    end else begin
      lsb_free <= state[4];
      msb_free <= state[4] && state != RESET;
      az <= state[4] && state >= TRACK && state < LAST_AZ;
    end

  assign lsb_reset = ~(comp_en & lsb_free);
  assign msb_hold = ~(comp_en & msb_free);

  // track and decisions
  // These registers have no reset and hold while pd is high, so an abort never moves a plate. The reset
  // cycle of the next conversion returns them to VSS while both node switches are closed.
  always_ff @(posedge gclk)
    if (state == IDLE && start_go) begin
      track <= 1'b0;
      keep <= '0;
      armed <= 1'b0;
    end else if (state == RESET) begin
      track <= 1'b1;
      keep <= '1;
      armed <= 1'b1;
    end else if (state == LAST_AZ) begin
      track <= 1'b0;
    end else if (state == BIT0) begin
      d0 <= comp;
    end else if (state[4] && state > LAST_AZ) begin
      keep[4'd15 - state[3:0]] <= comp;
    end

  // trial bits
  always_ff @(negedge gclk)
    if (state == END || state == RESET) raised <= '0;
    else if (state == LAST_AZ) raised[9] <= 1'b1;
    else if (state[4] && state > LAST_AZ + 5'd1) raised[4'd15 - state[3:0]] <= 1'b1;

  // Each plate rises with its falling-edge register and falls with its rising-edge one, and only one of
  // the two changes on any edge, so the gate cannot glitch.
  assign plate = {raised[9:1] & keep, raised[0] & armed};
  assign d = {keep, d0};

endmodule
