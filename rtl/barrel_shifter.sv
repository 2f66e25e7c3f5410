// Cyclic barrel shifter that maps the five MSB switch requests onto the 31 DEM units.
module barrel_shifter (
  input  logic [8:4]  request,   // one per MSB group, D8 to D4
  input  logic [4:0]  pointer,   // start unit, 0 to 30
  output logic [30:0] unit
);

  logic [30:0] thermometer;
  logic [61:0] doubled;

  // GROUP ORDER FROM THE POINTER
  // position j after the pointer: 16 units for D8, 8 for D7, 4 for D6, 2 for D5, 1 for D4
  assign thermometer = {request[4], {2{request[5]}}, {4{request[6]}}, {8{request[7]}}, {16{request[8]}}};

  // ROTATE BY THE POINTER
  // unit k takes position (k - pointer) mod 31
  assign doubled = {thermometer, thermometer};
  assign unit    = doubled[6'd31 - 6'(pointer) +: 31];

endmodule
