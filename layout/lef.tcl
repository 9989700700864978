gds readonly true
gds read $::env(GDS)
load $::env(CELL)
select top cell
port makeall
lef write $::env(LEF) -hide
quit -noprompt
