import os

# the model's small matrix products gain nothing from threads, and on a loaded machine the BLAS threads
# spin and multiply the CPU time; this only takes effect where numpy is imported after the model
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
