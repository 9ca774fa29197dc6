// Register port on pclk with a toggle handshake into the reference domain.

`timescale 1ps/1ps

module reg_block (
  input  logic        pclk,
  input  logic        refb,
  input  logic        rst_n,
  input  logic        write,
  input  logic [2:0]  address,
  input  logic [20:0] write_data,
  output logic [20:0] read_data,

  // reset values
  input  logic [3:0]  ctrl_preset,
  input  logic [20:0] fcw_preset,
  input  logic [7:0]  strength_preset,
  input  logic [12:0] codes_preset,

  // read-back
  input  logic [4:0]  band,
  input  logic [7:0]  fine,
  input  logic [6:0]  status,

  // reference domain copies
  output logic [3:0]  ctrl,
  output logic [20:0] fcw,
  output logic [7:0]  strength,
  output logic [12:0] codes,
  output logic        fcw_written,      // one refb period wide
  output logic        soft_reset        // one refb period wide
);

  localparam logic [2:0] AddressCtrl     = 3'd0;
  localparam logic [2:0] AddressFcw      = 3'd1;
  localparam logic [2:0] AddressStrength = 3'd2;
  localparam logic [2:0] AddressCodes    = 3'd3;
  localparam logic [2:0] AddressStatus   = 3'd4;

  logic [3:0]  ctrl_register;
  logic [20:0] fcw_register;
  logic [7:0]  strength_register;
  logic [12:0] codes_register;
  logic        fcw_pending;
  logic        reset_pending;
  logic        changed;
  logic        pclk_primed;          // first pclk edge since reset
  logic        refb_primed;          // first refb edge since reset

  logic [3:0]  ctrl_shadow;
  logic [20:0] fcw_shadow;
  logic [7:0]  strength_shadow;
  logic [12:0] codes_shadow;
  logic        fcw_flag;
  logic        reset_flag;

  logic        request;
  logic [1:0]  acknowledge_sync;
  logic [2:0]  request_sync;
  logic        acknowledge;
  logic        busy;

  logic [6:0]  status_meta;
  logic [6:0]  status_sync;
  logic [12:0] codes_meta;
  logic [12:0] codes_sync;
  logic [3:0]  ctrl_q;
  logic [20:0] fcw_q;
  logic [7:0]  strength_q;
  logic [12:0] codes_q;

  // WRITES
  // Every flop resets to a constant, and the reset values, which are straps, load on the first
  // edge. A write while a transfer is in flight is kept and sent after it.
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_register     <= '0;
      fcw_register      <= '0;
      strength_register <= '0;
      codes_register    <= '0;
      fcw_pending       <= 1'b0;
      reset_pending     <= 1'b0;
      changed           <= 1'b0;
    end else begin
      if (!pclk_primed) begin
        ctrl_register     <= ctrl_preset;
        fcw_register      <= fcw_preset;
        strength_register <= strength_preset;
        codes_register    <= codes_preset;
      end
      if (write) begin
        changed <= 1'b1;
        case (address)
          AddressCtrl: begin
            ctrl_register <= {1'b0, write_data[2:0]};
            if (write_data[3])
              reset_pending <= 1'b1;
          end
          AddressFcw: begin
            fcw_register <= write_data;
            fcw_pending  <= 1'b1;
          end
          AddressStrength: strength_register <= write_data[7:0];
          AddressCodes:    codes_register    <= write_data[12:0];
          default: changed <= changed;
        endcase
      end
      if (!busy && changed && !write) begin
        changed       <= 1'b0;
        fcw_pending   <= 1'b0;
        reset_pending <= 1'b0;
      end
    end
  end

  // HANDSHAKE
  // The shadow is stable from the request toggle until the acknowledge returns.
  assign busy = (request != acknowledge_sync[1]);

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      pclk_primed      <= 1'b0;
      request          <= 1'b0;
      acknowledge_sync <= '0;
      ctrl_shadow      <= '0;
      fcw_shadow       <= '0;
      strength_shadow  <= '0;
      codes_shadow     <= '0;
      fcw_flag         <= 1'b0;
      reset_flag       <= 1'b0;
    end else begin
      pclk_primed      <= 1'b1;
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (!pclk_primed) begin
        ctrl_shadow     <= ctrl_preset;
        fcw_shadow      <= fcw_preset;
        strength_shadow <= strength_preset;
        codes_shadow    <= codes_preset;
      end
      if (!busy && changed && !write) begin
        ctrl_shadow     <= ctrl_register;
        fcw_shadow      <= fcw_register;
        strength_shadow <= strength_register;
        codes_shadow    <= codes_register;
        fcw_flag        <= fcw_pending;
        reset_flag      <= reset_pending;
        request         <= !request;
      end
    end
  end

  // The reference domain reads the straps until its own first edge, which may come after the
  // sequencer's first falling edge.
  assign ctrl     = refb_primed ? ctrl_q : ctrl_preset;
  assign fcw      = refb_primed ? fcw_q : fcw_preset;
  assign strength = refb_primed ? strength_q : strength_preset;
  assign codes    = refb_primed ? codes_q : codes_preset;

  always_ff @(posedge refb or negedge rst_n) begin
    if (!rst_n) begin
      refb_primed  <= 1'b0;
      request_sync <= '0;
      acknowledge  <= 1'b0;
      ctrl_q       <= '0;
      fcw_q        <= '0;
      strength_q   <= '0;
      codes_q      <= '0;
      fcw_written  <= 1'b0;
      soft_reset   <= 1'b0;
    end else begin
      refb_primed  <= 1'b1;
      request_sync <= {request_sync[1:0], request};
      fcw_written  <= 1'b0;
      soft_reset   <= 1'b0;
      if (!refb_primed) begin
        ctrl_q     <= ctrl_preset;
        fcw_q      <= fcw_preset;
        strength_q <= strength_preset;
        codes_q    <= codes_preset;
      end
      if (request_sync[2] != request_sync[1]) begin
        ctrl_q      <= {1'b0, ctrl_shadow[2:0]};
        fcw_q       <= fcw_shadow;
        strength_q  <= strength_shadow;
        codes_q     <= codes_shadow;
        fcw_written <= fcw_flag;
        soft_reset  <= reset_flag;
        acknowledge <= !acknowledge;
      end
    end
  end

  // READ-BACK
  // Codes and status are read through two flops. A code read while it moves can be
  // off by its changing bits, which read-back tolerates.
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      status_meta <= '0;
      status_sync <= '0;
      codes_meta  <= '0;
      codes_sync  <= '0;
    end else begin
      status_meta <= status;
      status_sync <= status_meta;
      codes_meta  <= {band, fine};
      codes_sync  <= codes_meta;
    end
  end

  always_comb begin
    case (address)
      AddressCtrl:     read_data = 21'(ctrl_register);
      AddressFcw:      read_data = fcw_register;
      AddressStrength: read_data = 21'(strength_register);
      AddressCodes:    read_data = 21'(codes_sync);
      AddressStatus:   read_data = 21'(status_sync);
      default:         read_data = '0;
    endcase
  end

endmodule
