gds readonly true
gds read $::env(GDS)
load $::env(CELL)
select top cell
port makeall

# pin use and direction for the SoC's router
foreach name {vdd vss} use {power ground} {
    port $name use $use
    port $name class inout
}
foreach name {n1 n2 n3} {
    port $name use analog
    port $name class inout
}
foreach name {ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n} {
    port $name use analog
    port $name class input
}
foreach name {clk0_p clk0_n clk120_p clk120_n clk240_p clk240_n} {
    port $name use analog
    port $name class output
}
foreach name {trim0 trim1 trim2 pd} {
    port $name use signal
    port $name class input
}

lef write $::env(LEF) -hide
quit -noprompt
