// Start-up sequencer with a bias window
module startup_sequencer #(
    parameter int START_CYCLES       = 25,
    parameter int BIAS_BOOST_CYCLES  = 60,  // boost part of the window
    parameter int BIAS_WINDOW_CYCLES = 1_80
) (
    input logic clk
);
    // BIAS_BOOST_CYCLES = 7 in a comment is not a default
endmodule
