// bench values: every reset code once
function automatic logic [3:0] creset_entry(input logic [3:0] code);
  case (code)
    4'd0: creset_entry = 4'd5;
    4'd1: creset_entry = 4'd4;
    4'd2: creset_entry = 4'd7;
    4'd3: creset_entry = 4'd6;
    4'd4: creset_entry = 4'd1;
    4'd5: creset_entry = 4'd0;
    4'd6: creset_entry = 4'd3;
    4'd7: creset_entry = 4'd2;
    4'd8: creset_entry = 4'd13;
    4'd9: creset_entry = 4'd12;
    4'd10: creset_entry = 4'd15;
    4'd11: creset_entry = 4'd14;
    4'd12: creset_entry = 4'd9;
    4'd13: creset_entry = 4'd8;
    4'd14: creset_entry = 4'd11;
    4'd15: creset_entry = 4'd10;
  endcase
endfunction
