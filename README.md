# ucml

Guard-ringed MOS current-mode logic cells for IHP SG13G2, generated with `klayout.db` from one rule table.

On a fresh machine you build and test with:

    make
    make test

`make` writes every view into `build/`. `make views` copies the built LEF over the committed files in `lef/`.

The project needs the `signoff` tool. `signoff run signoff/ucml.toml` judges the library, and only a last line of SIGNOFF PASS is signed off. Open items are listed in `signoff/pending`.
