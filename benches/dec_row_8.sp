* dec_row_8 : ovoid_dec drives the word line, EQ and EQB of a row of 8 bit cells

.include dec_row.inc
.include dec_row_8.inc

.end
