# Loop model: tests tied to the committed table sets

After `make tables` rewrote tests/cases/model-tables-*.txt from bench model, nine of the model's
unit tests failed: they read those files and expected the hand-written values (preset band 36,
fine 83, an origin line, particular rows). The tests now read their own fixed sets,
tests/cases/model-test-tables-tt.txt, -ss.txt and -ff.txt (the hand-written tables, kept as test
inputs), so that rewriting the bench's tables cannot move a test's answer. The logic bench and
`make model` still run on the bench's sets.
