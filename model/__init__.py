"""Peak-distortion model of the read slice's integrate-and-dump receiver."""
