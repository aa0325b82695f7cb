# Feedback length study

This study chose keeper_length in tech/template.tcl. The document Feedback length in doc/ describes its circuits, criteria, results and findings, with the kit's dlclkp_1 and dlclkp_4 beside ours. report.md here holds every figure and names the commit of the runs, and summary.json holds the figures that the tests read.

## Running it

The study is not part of CI. Run the steps from the repository root:

```
python3 -m study.feedback_length nominal     # searches and fits at tt and ss, X = 1 and 4
python3 -m study.feedback_length refit       # the regeneration fits again, at tight tolerances
python3 -m study.feedback_length mismatch    # 40 seeds per length and corner with the kit's mismatch sections
python3 -m study.feedback_length kit         # the kit's dlclkp_1 and dlclkp_4 on the same bench
python3 -m study.feedback_length report      # writes report.md and summary.json here
python3 -m study.feedback_length.arcs_liberty    # a Liberty of the X = 1 gate for signoff's arcs check
signoff run build/study/arcs/study.toml --only liberty,arcs -v
signoff run build/study/arcs/setup_x10/study.toml --only liberty,arcs -v    # likewise setup_x3 and setup_x30
```

`--jobs N` sets the count of processes, every core by default. The kit step reads the kit's extracted cells from build/extracted/. If they are missing, write them with:

```
signoff extract signoff/relatchgen.toml sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4
```

Each job is one process with one ngspice shared-library instance in build/study/feedback_length/JOB/, which holds its deck and result.json. A step does not run a job again whose result.json exists, so that an interrupted step resumes where it stopped. Delete a job's folder to run it again. Searches stop after a fixed count of steps, and the mismatch seeds are 1 to 40.

The earlier report, written at commit c29b493, came from nominal scans that ran before two changes to benches.py (the GATE slew became a bench parameter with the same default, and the check that a transient reached its stop time was corrected), and its fits were run again with the `refit` step at that commit. The fresh runs of the present report gave every one of its figures again.

## How signoff judges a constraint

This section has moved to the section of the same title in the document Feedback length in doc/.
