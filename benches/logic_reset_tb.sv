`timescale 1ps/1ps

module logic_reset_tb;

  logic        ckr = 1'b0;
  logic        fref = 1'b0;
  logic        por_n;
  logic [14:0] t;
  logic        range, done;
  logic [7:0]  count;
  logic        early, late;
  logic        reg_we;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata;

  wire [15:0] reg_rdata;
  wire        rstn_tau;
  wire [5:0]  band;
  wire [9:0]  fine;
  wire [2:0]  nr;
  wire [7:0]  nc;
  wire        seldly;
  wire [5:0]  lead;
  wire        locked;

  nutap_logic dut (
    .ckr(ckr), .fref(fref), .por_n(por_n), .t(t), .range(range), .done(done), .early(early), .late(late),
    .count(count), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .rstn_tau(rstn_tau), .band(band), .fine(fine), .nr(nr), .nc(nc),
    .seldly(seldly), .lead(lead), .locked(locked)
  );

  // ckr follows fref by 400 ps
  always #2000 fref = ~fref;
  always @(fref) ckr <= #400 fref;

  // ports found unknown at any check, one bit each
  logic [8:0] unknown = 9'd0;
  string names [0:8] = '{"reg_rdata", "rstn_tau", "band", "fine", "nr", "nc", "seldly", "lead", "locked"};

  task automatic check(input string when);
    logic [8:0] now;
    now = {$isunknown(locked), $isunknown(lead), $isunknown(seldly), $isunknown(nc), $isunknown(nr),
           $isunknown(fine), $isunknown(band), $isunknown(rstn_tau), $isunknown(reg_rdata)};
    for (int i = 0; i < 9; i++)
      if (now[i] && !unknown[i])
        $display("unknown %s %s", names[i], when);
    unknown = unknown | now;
  endtask

  task automatic idle_inputs();
    t = 15'h00ff;
    range = 1'b0;
    done = 1'b0;
    count = 8'd0;
    early = 1'b0;
    late = 1'b0;
    reg_we = 1'b0;
    reg_addr = 6'd0;
    reg_wdata = 16'd0;
  endtask

  initial begin
    integer unknown_count;

    // Reset is asserted between clock edges with the loop inputs unknown. The register bus is held
    // quiet because reg_rdata is a combinational read of reg_addr.
    {t, range, done, count, early, late, reg_wdata} = 'x;
    reg_we = 1'b0;
    reg_addr = 6'd0;
    por_n = 1'b1;
    #500;
    por_n = 1'b0;
    #500;
    check("after asynchronous reset");

    repeat (8) @(posedge ckr);
    #100;
    check("during reset");

    // released with quiet inputs
    idle_inputs();
    @(negedge ckr);
    por_n = 1'b1;
    for (int i = 0; i < 64; i++) begin
      @(posedge ckr);
      #100;
      check($sformatf("%0d cycles after release", i + 1));
    end

    // every register address read back
    for (int address = 0; address < 64; address++) begin
      @(negedge ckr);
      reg_addr = address;
      #100;
      check($sformatf("reading register %0d", address));
    end

    // a second reset taken in the middle of a run
    @(negedge ckr);
    #700;
    por_n = 1'b0;
    #100;
    check("after a second asynchronous reset");

    unknown_count = 0;
    for (int i = 0; i < 9; i++)
      unknown_count = unknown_count + unknown[i];
    $display("reset outputs 9 unknown %0d", unknown_count);
    $finish;
  end

endmodule
