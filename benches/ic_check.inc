* weyrbl check of the nodes that .ic sets

* A deck reaches this block after its transients, with ic_bench, ic_plots (one plot a run),
* ic_time, ic_nodes, ic_levels and vsup set. Each level is a number or a vector that the deck left in
* every plot, one for each node.
.control
* check the lists
let ic_node_count = $#ic_nodes
let ic_level_count = $#ic_levels
if ic_node_count eq 0 or ic_node_count ne ic_level_count
  echo "$ic_bench bench: the .ic check needs one level for each node"
  quit 1
end

* read each node in each run, stop at the first one off its level
* A failed measure or let keeps the old value, and an if on a missing vector is false, so both
* values start far below ground and are checked.
set ic_origin = "$curplot"
unset ic_checked
foreach ic_plot $ic_plots
  setplot $ic_plot
  strcmp ic_other "$curplot" "$ic_plot"
  if $ic_other ne 0
    echo "$ic_bench bench: no plot $ic_plot to check"
    quit 1
  end
  let entry = 0
  foreach ic_node $ic_nodes
    let entry = entry + 1
    set ic_level_name = "$ic_levels[$&entry]"
    let ic_expected = -1e3
    let ic_expected = $ic_level_name
    if ic_expected lt -100
      echo "$ic_bench bench: no level $ic_level_name for $ic_node in $ic_plot"
      quit 1
    end
    let ic_level = -1e3
    meas tran ic_level find v($ic_node) at=$ic_time
    if ic_level lt -100
      echo "$ic_bench bench: no voltage at $ic_node in $ic_plot"
      quit 1
    end
    if abs(ic_level - ic_expected) gt 0.2*vsup
      echo "$ic_bench bench: $ic_node is at $&ic_level V in $ic_plot, not at its set level of $&ic_expected V"
      quit 1
    end
    set ic_checked
  end
end
setplot $ic_origin

* stop if the lists named no plot
let ic_any = $?ic_checked
if ic_any eq 0
  echo "$ic_bench bench: the .ic check read no node"
  quit 1
end
.endc
