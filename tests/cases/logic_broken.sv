module broken_tb;
    logic a
endmodule
