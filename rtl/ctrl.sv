module ctrl #(
    parameter int CHARGE_CYCLES = 64,
    parameter int SETTLE_CYCLES = 32
) (
    input  logic clk,
    input  logic en,
    input  logic bgood,
    input  logic sel0,
    input  logic sel1,
    output logic hold,
    output logic s0,
    output logic s1
);

  localparam int CountWidth = $clog2(CHARGE_CYCLES > SETTLE_CYCLES ? CHARGE_CYCLES : SETTLE_CYCLES);
  localparam logic [CountWidth-1:0] LastCharge = CountWidth'(CHARGE_CYCLES - 1);
  localparam logic [CountWidth-1:0] LastSettle = CountWidth'(SETTLE_CYCLES - 1);

  typedef enum logic [1:0] {
    CHARGE,
    SETTLE,
    RUN
  } state_t;

  logic arst_n;
  logic [1:0] reset_sync;
  logic rst_n;
  logic [1:0] select_meta;
  logic [1:0] select_sync;
  logic [1:0] select_last;
  logic [1:0] select;
  logic [1:0] setting;
  logic [CountWidth-1:0] count;
  state_t state;

  assign arst_n = en & bgood;

  // reset synchronizer
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // select word synchronizer
  // a word is taken only after two equal samples, so a change of both pins that lands on
  // different clocks never passes through the setting between them
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      select_meta <= 2'b11;
      select_sync <= 2'b11;
      select_last <= 2'b11;
      select      <= 2'b11;
    end else begin
      select_meta <= {sel1, sel0};
      select_sync <= select_meta;
      select_last <= select_sync;
      if (select_sync == select_last) select <= select_sync;
    end
  end

  // sequence
  // the outputs charge at 700 uA, the selected setting is applied while the pfd is still held,
  // and a new select word holds the pfd one clock before the setting changes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= CHARGE;
      count   <= '0;
      setting <= 2'b11;
    end else begin
      case (state)
        CHARGE: begin
          if (count == LastCharge) begin
            state   <= SETTLE;
            count   <= '0;
            setting <= select;
          end else begin
            count <= count + 1'b1;
          end
        end
        SETTLE: begin
          setting <= select;
          if (select != setting) count <= '0;
          else if (count == LastSettle) state <= RUN;
          else count <= count + 1'b1;
        end
        default: begin
          if (select != setting) begin
            state <= SETTLE;
            count <= '0;
          end
        end
      endcase
    end
  end

  // registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold <= 1'b1;
      s0   <= 1'b1;
      s1   <= 1'b1;
    end else begin
      hold <= (state != RUN) || (select != setting);
      s0   <= setting[0];
      s1   <= setting[1];
    end
  end

endmodule
