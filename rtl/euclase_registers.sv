`timescale 1ps/1ps

package euclase_registers;

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] NDIV = 3'd1;
    localparam logic [2:0] BW = 3'd2;
    localparam logic [2:0] LOCK_COUNT = 3'd3;
    localparam logic [2:0] BAND = 3'd4;
    localparam logic [2:0] FINE = 3'd5;
    localparam logic [2:0] GAIN = 3'd6;
    localparam logic [2:0] STATUS = 3'd7;

    // a write to the read-only status address sets the fraction of the fine preset
    localparam logic [2:0] FRACTION = 3'd7;

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] SETTLE = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] ACQUIRE = 4'd3;
    localparam logic [3:0] RECENTRE = 4'd4;
    localparam logic [3:0] NORMALISE = 4'd5;
    localparam logic [3:0] TRACK = 4'd6;
    localparam logic [3:0] PITCH = 4'd7;

endpackage
