# Deliberate test bug: this script moves one pin of the routed ks4 slice to another net.
# The flow never does this; `make block-check` must report the changed connection.
read_db build/block/ks4/6_final.odb
set block [ord::get_db_block]
set inst [$block findInst u_pc3t]
$inst setDoNotTouch 0
set iterm [$inst findITerm B]
$iterm disconnect
$iterm connect [$block findNet c1_f]
write_db build/block/ks4/6_final.odb
