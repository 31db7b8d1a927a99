# cocotb benches imported another checkout

A bench run from a copy of the project imported hasvel from the main checkout. The simulator's embedded Python started with the main checkout first on sys.path, ahead of the PYTHONPATH that the cocotb runner hands it, so the copy's tests/logic modules imported the main tree's hasvel package. This would let a planted fault in a copy pass unseen. tests/logic/harness.py now puts its own tree first on sys.path before it imports hasvel, and the benches find the C library and parameters in their own run folder.
