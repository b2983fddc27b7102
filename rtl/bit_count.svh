// Ones of a word, summed as a tree so the counts stay short paths. Each
// module that counts includes this inside its body: Icarus runs a package
// function many times slower than a function of the module's own.
function automatic logic [4:0] count16(input logic [15:0] bits);
  logic [1:0] pairs [8];
  logic [2:0] quads [4];
  logic [3:0] octets [2];
  for (int i = 0; i < 8; i++) pairs[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
  for (int i = 0; i < 4; i++) quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
  for (int i = 0; i < 2; i++) octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
  return {1'b0, octets[0]} + {1'b0, octets[1]};
endfunction
