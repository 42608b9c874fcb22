"""FUJIM: window-comparator test monitor for a SKY130 buck controller (Python side).

budget     the error budget of VA and VX
estimator  counts (n, n1, n2, VR+, VR-) to VA and VX
top_post   the top bench's post-processing: counts, truth and phase-swept VA error
"""
