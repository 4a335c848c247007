# lasplit: a KLayout DRC deck run on several layouts in one KLayout process
# (lasplit.signoff.drc.klayout_drc_each).
# Inputs (-rd): deck (the deck's path); jobs (a file: one job a line,
# input<TAB>report<TAB>top, top empty for the layout's own top cell); every other
# -rd variable (feol, beol, offgrid, thr) is the deck's and holds for every job.
# Each job runs the deck as `klayout -b -r DECK -rd input=... -rd report=...
# -rd top_cell=...` does (KLayout's own DRC runner: a new DRC engine, the deck's text
# evaluated in it, the report written when it finishes): the same deck, input and
# top give the same report. One thing is left out: the deck's verbose(true), KLayout's
# statistics of every operation's result in the log (it counts each result's shapes,
# about a third of the deck's time on a cell's testbed); no check and no report item
# depends on it.
# Output, each line on its own: "LASPLIT_KLAYOUT_JOB n" before job n (0-based),
# "LASPLIT_KLAYOUT_FAILED n message" when its deck raised, "LASPLIT_KLAYOUT_DONE n"
# after it, "LASPLIT_KLAYOUT_END" after the last.
STDOUT.sync = true
deck = $deck
text = File.read(deck)
File.readlines($jobs, chomp: true).each_with_index do |line, n|
  input, report, top = line.split("\t", -1)
  $input = input
  $report = report
  $top_cell = (top.nil? || top.empty?) ? nil : top
  STDOUT.puts "LASPLIT_KLAYOUT_JOB #{n}"
  drc = DRC::DRCEngine::new
  drc.define_singleton_method(:verbose) { |f = true| nil }
  drc._generator = "drc: script='#{deck}'"
  drc._start("DRC: " + deck)
  begin
    drc.instance_eval(text, deck)
  rescue StandardError, ScriptError => ex
    STDOUT.puts "LASPLIT_KLAYOUT_FAILED #{n} #{ex.to_s.gsub(/\s+/, ' ')}"
  ensure
    drc._finish
  end
  STDOUT.puts "LASPLIT_KLAYOUT_DONE #{n}"
end
STDOUT.puts "LASPLIT_KLAYOUT_END"
