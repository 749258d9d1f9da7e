"""Leakage-per-delay study of the CRAWL delay cells"""
