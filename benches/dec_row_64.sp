* dec_row_64 : ovoid_dec drives the word line, EQ and EQB of a row of 64 bit cells

.include dec_row.inc
.include dec_row_64.inc

.end
