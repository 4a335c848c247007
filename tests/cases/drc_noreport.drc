# A deck that checks nothing and writes no report: klayout still exits 0.
puts "lasplit test deck: no report"
