// Written by scripts/write_stimuli.py; edit the script, not this file.
localparam logic [63:0] MAP = 64'h9E3779B97F4A7C15;
localparam logic [5:0] LOW_BIT = 6'd5;
localparam logic [5:0] HIGH_BIT = 6'd12;
