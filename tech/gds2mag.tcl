# reads $GALDER_GDS and saves $GALDER_CELL.mag in the working folder
drc off
gds readonly false
gds read $env(GALDER_GDS)
if {[cellname list exists $env(GALDER_CELL)] eq 0} {
    puts "GALDER MAG FAILED: no cell $env(GALDER_CELL)"
    quit -noprompt
}
load $env(GALDER_CELL)
select top cell
save $env(GALDER_CELL)
puts "GALDER MAG WRITTEN"
quit -noprompt
