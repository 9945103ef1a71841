"""ASAP7 library characterisation and NBTI drift QA."""
