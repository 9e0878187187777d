// Reference watchdog: CLK_WD (FB / 4) looks for CLK_CTRL (REF / 4) edges.
module sielto_refwatch (
  input  logic clk_ctrl,
  input  logic rst_ctrl_n,   // released on CLK_CTRL
  input  logic clk_wd,
  input  logic rst_wd_n,     // released on CLK_WD
  output logic reflost,      // CLK_WD domain
  output logic ref_ok        // ~reflost, its own register for the HOLD gate
);
  localparam int unsigned SILENT = 8;  // CLK_WD cycles without an edge: lost
  localparam int unsigned BACK   = 8;  // edges seen again: returned

  // JOHNSON COUNT: 240 ns period, no aliasing
  logic [2:0] johnson;
  always_ff @(posedge clk_ctrl or negedge rst_ctrl_n)
    if (!rst_ctrl_n) johnson <= '0;
    else             johnson <= {johnson[1:0], ~johnson[2]};

  logic [2:0] johnson_s, johnson_last;
  sielto_sync #(.W(3)) u_sync (.clk(clk_wd), .rst_n(rst_wd_n), .d(johnson), .q(johnson_s));

  logic       edge_seen;
  logic [3:0] silent, back;
  assign edge_seen = johnson_s != johnson_last;

  always_ff @(posedge clk_wd or negedge rst_wd_n)
    if (!rst_wd_n) begin
      johnson_last <= '0;
      silent  <= '0;
      back    <= '0;
      reflost <= 1'b0;
    end else begin
      johnson_last <= johnson_s;
      if (edge_seen) begin
        silent <= '0;
        if (reflost) begin
          back <= back + 4'd1;
          if (back == 4'(BACK - 1)) begin
            reflost <= 1'b0;
            back    <= '0;
          end
        end
      end else if (silent == 4'(SILENT - 1)) begin
        reflost <= 1'b1;
        back    <= '0;
      end else begin
        silent <= silent + 4'd1;
      end
    end

  // PORT COPY: set and cleared with reflost
  always_ff @(posedge clk_wd or negedge rst_wd_n)
    if (!rst_wd_n)                                          ref_ok <= 1'b1;
    else if (edge_seen && reflost && back == 4'(BACK - 1))  ref_ok <= 1'b1;
    else if (!edge_seen && silent == 4'(SILENT - 1))        ref_ok <= 1'b0;
endmodule
