// ============================================================================
// rembric_constants.svh
// Design constants for RTL, decks and Python
// ============================================================================

// Read by rembric/constants.py and written to build/constants.spice, so keep
// one constant a line in exactly this form.

// ----------------------------------------------------------------------------
// Codes
// ----------------------------------------------------------------------------

localparam int CODE_BITS       = 7;
localparam int GAIN_BITS       = 6;
localparam int FINE_SEGMENT    = 8;
localparam int FINE_HOLD       = 8;
localparam int COARSE_FIRST    = 64;
localparam int FINE_FIRST      = 64;
localparam int GAIN_FIRST      = 32;

// ----------------------------------------------------------------------------
// Decision phases in clock cycles
// ----------------------------------------------------------------------------

localparam int RESET_CYCLES    = 2;
localparam int COARSE_WINDOW   = 4;
localparam int FINE_WINDOW     = 10;
localparam int GAIN_WINDOW     = 10;

// ----------------------------------------------------------------------------
// Fine search
// ----------------------------------------------------------------------------

// Icarus takes no array parameter, so the moves are 8-bit fields of one
// vector, the first move in the top field.
localparam int FINE_MOVE_COUNT = 9;
localparam logic [FINE_MOVE_COUNT * 8 - 1 : 0] FINE_MOVES = {8'd32, 8'd16, 8'd8, 8'd4, 8'd4, 8'd2, 8'd2, 8'd1, 8'd1};
