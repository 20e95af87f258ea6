// Register block behind a four-wire serial port, holding the gm table and the status.
module addax_regs (
  input  logic       rst_n,
  input  logic       sck,
  input  logic       sdi,
  input  logic       csb,
  output logic       sdo,

  input  logic [5:0] band,
  input  logic [2:0] status,
  input  logic       lock,
  input  logic       lor,
  input  logic       cal_fail,
  output logic [2:0] gm
);

  localparam logic [6:0] ADDR_STATUS = 7'h00;
  localparam logic [6:0] ADDR_BAND   = 7'h01;
  localparam logic [6:0] ADDR_GM     = 7'h10;   // 0x10 to 0x17, one entry per eight bands

  // The search picks low codes at the slow corner and high codes at the fast one.
  localparam logic [23:0] GM_DEFAULT = {3'd1, 3'd0, 3'd2, 3'd2, 3'd2, 3'd5, 3'd5, 3'd5};  // entry 7 to 0

  logic [2:0]  gm_table [8];
  logic [3:0]  bit_count;
  logic [14:0] shift;
  logic [7:0]  read_shift;
  logic [7:0]  read_data;
  logic [6:0]  address;
  logic        reset_port;
  logic        sdo_q;

  assign address    = {shift[5:0], sdi};
  assign reset_port = csb || !rst_n;

  // READ MUX
  // Status and band cross from the clk domain without a synchroniser, so a read that
  // meets a change can return a mix of old and new bits. Software reads twice.
  always_comb begin
    read_data = 8'h00;
    if (address == ADDR_STATUS)            read_data = {2'b00, cal_fail, lor, lock, status};
    else if (address == ADDR_BAND)         read_data = {2'b00, band};
    else if (address[6:3] == ADDR_GM[6:3]) read_data = {5'b00000, gm_table[address[2:0]]};
  end

  // SHIFT IN
  always_ff @(posedge sck or posedge reset_port)
    if (reset_port) begin
      bit_count  <= '0;
      shift      <= '0;
      read_shift <= '0;
    end else begin
      bit_count <= bit_count + 1'b1;
      shift     <= {shift[13:0], sdi};
      if (bit_count == 4'd7 && shift[6])  read_shift <= read_data;
      else if (bit_count >= 4'd8)         read_shift <= {read_shift[6:0], 1'b0};
    end

  // WRITE
  // The clk domain reads the table directly. Entries are written only while the loop is not locked.
  always_ff @(posedge sck or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 8; i++) gm_table[i] <= GM_DEFAULT[3*i +: 3];
    end else if (!csb && bit_count == 4'd15 && !shift[14] && shift[13:7] >= ADDR_GM &&
                 shift[13:7] <= ADDR_GM + 7'd7) begin
      gm_table[shift[9:7]] <= {shift[1:0], sdi};
    end

  // SHIFT OUT
  // sdo is gated by csb as well, because csb can sit high from power-up without the
  // edge that the asynchronous clear needs.
  always_ff @(negedge sck or posedge reset_port)
    if (reset_port) sdo_q <= 1'b0;
    else            sdo_q <= read_shift[7];

  assign sdo = sdo_q && !csb;

  assign gm = gm_table[band[5:3]];

endmodule
