// model_run: the loop model on its own, released from the start (bias on, integrators and legs free), for the
// model and agree benches (atimbre/model.py): the input and the run's length come as plusargs (model/loop.sv).
`timescale 1ns / 1fs

module model_run;
    logic bias_en = 1'b1, int_rst = 1'b0, hold = 1'b0;
    logic clk, leg_a, leg_b;
    atimbre_loop u_loop (.bias_en, .int_rst, .hold, .clk, .leg_a, .leg_b);
endmodule
