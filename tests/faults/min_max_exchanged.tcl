# Deliberate test bug: the slow and the fast Liberty libraries trade places
# after they are built, so the ss folder holds the ff corner's tables and
# the ff folder the ss corner's. The timing views' arcs check, which
# simulates each corner afresh, should find every delay far from its table.

# Swap the two built libraries
set slow [file join build lib ss shifter.lib]
set fast [file join build lib ff shifter.lib]
foreach path [list $slow $fast] {
    if {![file exists $path]} {
        puts stderr "min_max_exchanged: $path is not built"
        exit 1
    }
}
file rename $slow $slow.swap
file rename $fast $slow
file rename $slow.swap $fast
puts "min_max_exchanged: swapped $slow and $fast"
