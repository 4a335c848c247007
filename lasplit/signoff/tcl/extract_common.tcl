# Read the GDS and open the top cell; refuse a missing cell (Magic would create
# an empty one and extract nothing, silently). Expects: gds top extdir.
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts "LASPLIT-ERROR: cell $top not found in $gds"
    quit -noprompt
}
load $top
select top cell
# Never `extract do local`: it overrides `extract path` and ext2spice -p then
# writes nothing.
extract path $extdir
