from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context


def install():
    pass


def process_pool(workers):
    return ProcessPoolExecutor(workers, mp_context=get_context("spawn"))
