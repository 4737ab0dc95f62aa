* ${title}
* A path netlist in the shape of OpenSTA's write_path_spice deck (WritePathSpice.cc: input
* source, stage instances, stage subckts), written by yovmin.sta.pathdeck for a path that
* write_path_spice cannot write.  yovmin.sta.replay fixes and measures it like OpenSTA's own.
* --- input source
${source}
* --- stage instances
${instances}
* --- stage subckts
${subckts}
.end
