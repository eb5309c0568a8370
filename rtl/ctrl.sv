module ctrl #(
    parameter int CHARGE_CYCLES = 64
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

  localparam int CountWidth = (CHARGE_CYCLES > 2) ? $clog2(CHARGE_CYCLES) : 1;
  localparam logic [CountWidth-1:0] LastCount = CountWidth'(CHARGE_CYCLES - 1);

  logic arst_n;
  logic [1:0] reset_sync;
  logic rst_n;
  logic [CountWidth-1:0] count;
  logic charged;
  logic [1:0] sel0_sync;
  logic [1:0] sel1_sync;

  assign arst_n = en & bgood;

  // reset synchronizer
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // select synchronizers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel0_sync <= 2'b11;
      sel1_sync <= 2'b11;
    end else begin
      sel0_sync <= {sel0_sync[0], sel0};
      sel1_sync <= {sel1_sync[0], sel1};
    end
  end

  // charge phase counter, stops at its last count
  assign charged = (count == LastCount);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else if (!charged) count <= count + 1'b1;
  end

  // registered outputs, 700 uA forced until the count ends
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold <= 1'b1;
      s0   <= 1'b1;
      s1   <= 1'b1;
    end else begin
      hold <= !charged;
      s0   <= charged ? sel0_sync[1] : 1'b1;
      s1   <= charged ? sel1_sync[1] : 1'b1;
    end
  end

endmodule
