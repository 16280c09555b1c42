"""Code extraction and figures from Akepyr transient runs."""
