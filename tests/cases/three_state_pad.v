// One three-state pad driving a top-level port; the supplies are Liberty pg_pins and stay out
module three_state_pad (c2p, c2p_en, pad);
  input c2p;
  input c2p_en;
  output pad;

  sg13g2_IOPadTriOut16mA driver (.c2p(c2p), .c2p_en(c2p_en), .pad(pad));
endmodule
