# Records written from trees with changes

doc/records/model-calibration.md and model-hd3.md name a commit "with uncommitted changes", a tree that no commit holds, and the grid record names a commit older than the model bench's last change. model/records.py wrote whatever tree it found and only marked it.

model/records.py now refuses to start on a tree with changes, untracked files included, except under doc/ where the records and the other documents are written, and it refuses to write a record if the tree has moved to another commit while the run went on. The record then names exactly the commit that made it. The unit tests build a small repository and check that a modified, staged, deleted or untracked file stops a record before anything runs, and that a change under doc/records does not.

The plots in doc/plots had the same weakness, so `make plots RUN=FOLDER` now redraws them from a run named on the command line (a signoff run's folder, a folder given to `signoff sim --out`, or a CI run's build/signoff), and doc/plots.py reads every curve before it draws any.

A fresh clone also stopped at once in `make typical`, because the trim bench simulates the drawn core and build/layout did not exist yet. The target now draws the layout first.
