// bench values: saturation at the high trims, zero, one and every reset bit
function automatic logic [8:0] caux_entry(input logic [3:0] code);
  case (code)
    4'd0: caux_entry = 9'd511;
    4'd1: caux_entry = 9'd483;
    4'd2: caux_entry = 9'd482;
    4'd3: caux_entry = 9'd25;
    4'd4: caux_entry = 9'd1;
    4'd5: caux_entry = 9'd0;
    4'd6: caux_entry = 9'd256;
    4'd7: caux_entry = 9'd128;
    4'd8: caux_entry = 9'd17;
    4'd9: caux_entry = 9'd99;
    4'd10: caux_entry = 9'd300;
    4'd11: caux_entry = 9'd400;
    4'd12: caux_entry = 9'd450;
    4'd13: caux_entry = 9'd475;
    4'd14: caux_entry = 9'd505;
    4'd15: caux_entry = 9'd470;
  endcase
endfunction
