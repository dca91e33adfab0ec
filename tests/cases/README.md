# Measurement test cases

`tests/meas.test` writes every record in this folder each time it runs, so the records are not kept in the repository.
