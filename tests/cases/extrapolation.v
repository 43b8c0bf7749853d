module top (a, y);
  input a;
  output y;
  driver u (.a(a), .y(y));
endmodule
