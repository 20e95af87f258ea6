// Register block behind a four-wire serial port: status, calibration results, gm trim and override.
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
  input  logic       cal_failed,
  input  logic       cal_valid,
  input  logic [8:0] cal_count,
  input  logic [7:0] cal_changes,
  input  logic [3:0] gm,
  output logic [3:0] gm_trim,
  output logic       override_en,
  output logic [3:0] override_code
);

  localparam logic [6:0] ADDR_STATUS   = 7'h00;
  localparam logic [6:0] ADDR_BAND     = 7'h01;
  localparam logic [6:0] ADDR_COUNT    = 7'h02;
  localparam logic [6:0] ADDR_RESULT   = 7'h03;
  localparam logic [6:0] ADDR_CHANGES  = 7'h04;
  localparam logic [6:0] ADDR_GM       = 7'h05;
  localparam logic [6:0] ADDR_TRIM     = 7'h10;
  localparam logic [6:0] ADDR_OVERRIDE = 7'h11;

  logic [3:0]  bit_count;
  logic [14:0] shift;
  logic [6:0]  read_shift;
  logic [7:0]  read_data;
  logic [6:0]  address;
  logic        frame_end, frame_seen, first_bit;
  logic        write;
  logic        sdo_q;

  assign address = {shift[5:0], sdi};

  // FRAME START
  // csb toggles a flop at the end of every frame, and the first sck edge of the next
  // frame sees the difference. This keeps csb out of the reset, which comes from rst_n alone.
  always_ff @(posedge csb or negedge rst_n)
    if (!rst_n) frame_end <= 1'b0;
    else        frame_end <= ~frame_end;

  assign first_bit = (frame_seen != frame_end);

  // READ MUX
  // Everything read here changes in the clk domain without a synchroniser, so a read
  // that meets a change can return a mix of old and new bits. Software reads twice.
  always_comb begin
    read_data = 8'h00;
    case (address)
      ADDR_STATUS:   read_data = {1'b0, cal_failed, cal_fail, lor, lock, status};
      ADDR_BAND:     read_data = {2'b00, band};
      ADDR_COUNT:    read_data = cal_count[7:0];
      ADDR_RESULT:   read_data = {cal_valid, 6'b000000, cal_count[8]};
      ADDR_CHANGES:  read_data = cal_changes;
      ADDR_GM:       read_data = {4'h0, gm};
      ADDR_TRIM:     read_data = {4'h0, gm_trim};
      ADDR_OVERRIDE: read_data = {override_en, 3'b000, override_code};
      default:       read_data = 8'h00;
    endcase
  end

  // SHIFT IN AND OUT
  // sdo changes just after the rising sck edge and is sampled on the next one, because
  // the kit has no falling-edge flop.
  always_ff @(posedge sck or negedge rst_n)
    if (!rst_n) begin
      frame_seen <= 1'b0;
      bit_count  <= '0;
      shift      <= '0;
      read_shift <= '0;
      sdo_q      <= 1'b0;
    end else if (!csb) begin
      frame_seen <= frame_end;
      bit_count  <= first_bit ? 4'd1 : bit_count + 1'b1;
      shift      <= {shift[13:0], sdi};
      if (first_bit || bit_count < 4'd7) begin
        sdo_q <= 1'b0;
      end else if (bit_count == 4'd7) begin
        {sdo_q, read_shift} <= shift[6] ? read_data : 8'h00;
      end else begin
        {sdo_q, read_shift} <= {read_shift, 1'b0};
      end
    end

  // WRITE
  assign write = !csb && !first_bit && bit_count == 4'd15 && !shift[14];

  always_ff @(posedge sck or negedge rst_n)
    if (!rst_n) begin
      gm_trim       <= '0;
      override_en   <= 1'b0;
      override_code <= '0;
    end else if (write && shift[13:7] == ADDR_TRIM) begin
      gm_trim <= {shift[2:0], sdi};
    end else if (write && shift[13:7] == ADDR_OVERRIDE) begin
      override_en   <= shift[6];
      override_code <= {shift[2:0], sdi};
    end

  // sdo is low whenever the port is not selected.
  assign sdo = sdo_q && !csb;

endmodule
