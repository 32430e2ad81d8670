# Power-up case: the harness's path lowercased

The first clean-clone `bash .ci/run` with the power-up case in the fullscale bench (2026-12-24 05:46 UTC, commit c6cdc77) failed at tt and ss_cold: ngspice lowercases the path in d_cosim's sim_args, the clone's folder name held capitals, and Icarus could not open the harness. Every run before had been in a folder without capitals. The case now links the harness into its run folder and names it there, as the array benches do with the capture logic.
