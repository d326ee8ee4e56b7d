# Datasheet test cases

`values.csv` and `table.md` have the form of the spec tables that `signoff run signoff/ucml.toml` leaves in `build/signoff/ucml/spec/`, with one line for every `[[spec]]` row of the configuration. Their figures are made up for the tests and are no measurement. The row kit_mux2_crossover holds no value, as a row that was not measured does. You write both files again with `.venv/bin/python tests/cases/datasheet/write_tables.py` after a change to the rows.

`edges.lib` holds one cell whose outputs have their later edge once on the rise and once on the fall, and whose input pairs have their greater capacitance once on the true pin and once on its partner.
