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

    // status state codes, kept apart for the search, recentre and normalise states
    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] SETTLE = 4'd1;
    localparam logic [3:0] ACQUIRE = 4'd3;
    localparam logic [3:0] TRACK = 4'd6;

endpackage
